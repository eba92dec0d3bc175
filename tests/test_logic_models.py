"""The duty detector model's step response, ripple and swap against their equations, in Icarus."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns / 1ps
module tb_detector;
  parameter real TAU1 = 7.2;
  parameter real TAU2 = 7.2;
  parameter real OFFSET = 0.0;
  parameter real RIPPLE = 0.0;
  parameter int SWAP = 0;
  real duty = 0.5;
  logic clk = 0, swap = 0, out;
  duty_detector #(.TAU1_NS(TAU1), .TAU2_NS(TAU2), .RIPPLE_MV(RIPPLE), .OFFSET_MV(OFFSET),
                  .DECISION_NS(0.2), .VDD(0.7)) detector (.duty, .clk, .swap, .out);
  initial begin
    #1 duty = 0.55;
    swap = SWAP[0];
    #20 clk = 1;
    #1.5 clk = 0;
    $display("out %b", out);
    $finish;
  end
endmodule
"""


def step_mv(tau1, tau2, time_ns, step=0.7 * 0.1 * 1000):
    if tau1 == tau2:
        return step * (1 - (1 + time_ns / tau1) * math.exp(-time_ns / tau1))
    return step * (1 - (tau1 * math.exp(-time_ns / tau1) - tau2 * math.exp(-time_ns / tau2)) / (tau1 - tau2))


def decide(tmp_path, **parameters):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    bench = tmp_path / "tb_detector.sv"
    bench.write_text(BENCH)
    flags = [f"-Ptb_detector.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_detector", *flags, "-o", str(tmp_path / "d.vvp"),
                    str(ROOT / "model" / "duty_detector.sv"), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "d.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    return done.stdout.split("out ")[1][0]


@pytest.mark.parametrize("tau1, tau2", [(7.2, 7.2), (5.0, 10.0), (10.0, 5.0)])
def test_step_response_twenty_ns_after_the_step(tmp_path, tau1, tau2):
    level = step_mv(tau1, tau2, 20.0)
    assert 50 < level < 56
    assert decide(tmp_path, TAU1=tau1, TAU2=tau2, OFFSET=level - 0.3) == "1"
    assert decide(tmp_path, TAU1=tau1, TAU2=tau2, OFFSET=level + 0.3) == "0"


def test_ripple_is_read_at_its_crest_on_the_word_clock(tmp_path):
    level = step_mv(7.2, 7.2, 20.0)
    assert decide(tmp_path, OFFSET=level + 0.7, RIPPLE=2.0) == "1"
    assert decide(tmp_path, OFFSET=level + 1.3, RIPPLE=2.0) == "0"


def test_swap_turns_the_offset_over(tmp_path):
    level = step_mv(7.2, 7.2, 20.0)
    assert decide(tmp_path, OFFSET=-(level + 0.3), SWAP=1) == "0"
    assert decide(tmp_path, OFFSET=-(level - 0.3), SWAP=1) == "1"


def test_a_negative_pole_is_refused(tmp_path):
    with pytest.raises(AssertionError):
        decide(tmp_path, TAU1=-1.0)
