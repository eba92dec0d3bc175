"""The RTL in Icarus, Verilator and Yosys: PRBS7 order, lint and synthesis without latches."""

import shutil
import subprocess
from pathlib import Path

from pavdrive import logicsim
from pavdrive.stimulus import prbs7

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [str(path) for path in logicsim.RTL]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_prbs7_words_follow_the_python_sequence(tmp_path):
    bench = tmp_path / "tb_prbs.sv"
    bench.write_text("""`timescale 1ns / 1ps
module tb_prbs;
  logic clk = 0, rst_n = 0;
  logic [15:0] word;
  prbs7 generator (.clk, .rst_n, .word);
  always #0.5 clk = ~clk;
  initial begin
    #2.2 rst_n = 1;
    repeat (20) begin
      @(posedge clk);
      #0.1;
      for (int k = 0; k < 16; k++) $write("%b", word[k]);
    end
    $display("");
    $finish;
  end
endmodule
""")
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_prbs", "-o", str(tmp_path / "prbs.vvp"),
                    str(ROOT / "rtl" / "prbs7.sv"), str(bench)], check=True)
    out = subprocess.run([tool("vvp"), "-n", str(tmp_path / "prbs.vvp")], capture_output=True, text=True,
                         check=True).stdout
    line = out.splitlines()[0]
    assert len(line) == 320
    # the first word after reset is the sequence from its seed, bit 0 first
    assert [int(bit) for bit in line] == prbs7(320)


def test_verilator_lint_is_clean():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "pavdrive_logic", *SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr


def test_yosys_synthesises_the_top_without_latches(tmp_path):
    script = (f"read_slang {' '.join(SOURCES)}; synth -top pavdrive_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; "
              "select -assert-min 300 t:$_DFF*; stat")
    done = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "synth.log"), "-p", script],
                          capture_output=True, text=True)
    log = (tmp_path / "synth.log").read_text()
    assert done.returncode == 0, done.stderr + log[-2000:]
    assert "Latch inferred" not in log
    assert "pavdrive_logic" in log
