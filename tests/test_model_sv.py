"""The real-number models in Icarus against hand-computed answers."""

import subprocess
from pathlib import Path

import pytest

from pavdrive.measure import response

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ps/1fs
module model_test;
    logic sample_clk = 1'b0;
    logic line_bit = 1'b0;
    logic [5:0] code = 6'd{code};
    logic line [{count}] = '{{{bits}}};
    real modulation_ma, bias_ma, junction_ma;

    dac #(.ZERO_MA(0.01), .LEG0_MA(0.2), .LEG1_MA(0.4), .LEG2_MA(0.8), .LEG3_MA(1.6), .LEG4_MA(3.2),
          .LEG5_MA(6.4), .FULL_IN_IDLE(1'b1)) modulation_dac (.code(code), .idle(1'b{idle}), .current_ma(modulation_ma));
    dac bias_dac (.code(6'd0), .idle(1'b0), .current_ma(bias_ma));
    outstage #(.PULSE_FILE("{pulse}"), .SPAN(2), .STEPS(2)) stage (.sample_clk(sample_clk), .line_bit(line_bit),
        .modulation_ma(modulation_ma), .bias_ma(bias_ma), .junction_ma(junction_ma));

    initial begin
        for (int index = 0; index < {count}; index++) begin
            line_bit = line[index];
            for (int step = 0; step < 2; step++) begin
                #1 sample_clk = 1'b1;
                #1 sample_clk = 1'b0;
                $display("sample %f", junction_ma);
            end
        end
        $finish;
    end
endmodule
"""


def run_model(tmp_path, bits, code=5, idle=0, taken_ma=1.01, pulse=(1.0, 2.0, 3.0, 4.0)):
    pulse_file = tmp_path / "pulse.txt"
    pulse_file.write_text(f"10.0 {taken_ma} 0.0\n" + " ".join(map(str, pulse)) + "\n")
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.format(code=code, count=len(bits), bits=", ".join(map(str, bits)), idle=idle,
                                  pulse=pulse_file))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(ROOT / "model" / "dac.sv"),
                    str(ROOT / "model" / "outstage.sv"), str(bench)], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    samples = [float(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("sample ")]
    return ran, samples


def test_outstage_superposes_the_pulse(tmp_path):
    # code 5 gives 0.01 + 0.2 + 0.8 = 1.01 mA, the pulse's own modulation
    bits = [1, 0, 1, 1]
    ran, samples = run_model(tmp_path, bits)
    assert ran.returncode == 0, ran.stdout
    assert samples == pytest.approx([11, 12, 13, 14, 11, 12, 14, 16])
    assert samples == pytest.approx(list(response.superpose(10.0, [1.0, 2.0, 3.0, 4.0], bits, 2)))


def test_outstage_refuses_other_codes(tmp_path):
    ran, _ = run_model(tmp_path, [1, 0], code=6)
    assert ran.returncode != 0
    assert "pulse taken at" in ran.stdout


def test_idle_forces_the_full_code(tmp_path):
    # full code: 0.01 + 12.6 = 12.61 mA, so a pulse taken at 12.61 mA is accepted in idle only
    ran, _ = run_model(tmp_path, [1, 0], code=5, idle=1, taken_ma=12.61)
    assert ran.returncode == 0, ran.stdout
    ran, _ = run_model(tmp_path, [1, 0], code=5, idle=0, taken_ma=12.61)
    assert ran.returncode != 0


def test_short_pulse_file_fails(tmp_path):
    ran, _ = run_model(tmp_path, [1, 0], pulse=(1.0, 2.0, 3.0))
    assert ran.returncode != 0
    assert "ends after 3 of 4 samples" in ran.stdout


def test_dac_that_is_not_monotonic_fails(tmp_path):
    bench = tmp_path / "dac.sv"
    bench.write_text("""module dac_test;
    real current_ma;
    dac #(.LEG0_MA(0.2), .LEG1_MA(0.4), .LEG2_MA(0.5)) broken (.code(6'd3), .idle(1'b0), .current_ma(current_ma));
    initial #1 $finish;
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "dac.vvp"), str(ROOT / "model" / "dac.sv"),
                    str(bench)], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "dac.vvp")], capture_output=True, text=True)
    assert ran.returncode != 0
    assert "lighter than the legs below it" in ran.stdout
