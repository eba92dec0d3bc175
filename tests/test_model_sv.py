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

    dac #(.TABLE("{modulation}"), .FULL_IN_IDLE(1'b1)) modulation_dac (.code(code), .idle(1'b{idle}),
        .current_ma(modulation_ma));
    dac #(.TABLE("{bias}")) bias_dac (.code(6'd0), .idle(1'b{idle}), .current_ma(bias_ma));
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

# 0.01 mA plus 0.2 mA a code
LINEAR = [0.01 + 0.2 * code for code in range(64)]


def compile_and_run(tmp_path, bench_text, *sources):
    bench = tmp_path / "bench.sv"
    bench.write_text(bench_text)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), *map(str, sources), str(bench)],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)


def run_model(tmp_path, bits, code=5, idle=0, taken_ma=1.01, pulse=(1.0, 2.0, 3.0, 4.0), modulation=LINEAR):
    files = {}
    for name, values in (("modulation", modulation), ("bias", [0.002 + 0.05 * code for code in range(64)])):
        files[name] = tmp_path / f"{name}.txt"
        files[name].write_text("".join(f"{value}\n" for value in values))
    pulse_file = tmp_path / "pulse.txt"
    pulse_file.write_text(f"10.0 {taken_ma} 0.002\n" + " ".join(map(str, pulse)) + "\n")
    text = BENCH.format(code=code, count=len(bits), bits=", ".join(map(str, bits)), idle=idle,
                        pulse=pulse_file, **files)
    ran = compile_and_run(tmp_path, text, ROOT / "model" / "dac.sv", ROOT / "model" / "outstage.sv")
    samples = [float(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("sample ")]
    return ran, samples


def test_outstage_superposes_the_pulse(tmp_path):
    # code 5 gives 0.01 + 1.0 = 1.01 mA, the pulse's own modulation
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


@pytest.mark.parametrize("broken, message", [
    ([0.01 + 0.2 * code - (0.3 if code == 32 else 0) for code in range(64)], "does not rise"),
    (LINEAR[:40], "holds 40 currents"),
    ([-0.1] + LINEAR[1:], "negative"),
])
def test_dac_refuses_a_bad_table(tmp_path, broken, message):
    ran, _ = run_model(tmp_path, [1, 0], modulation=broken)
    assert ran.returncode != 0
    assert message in ran.stdout
