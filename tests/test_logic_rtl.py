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


STAGE_BENCH = """`timescale 1ns / 1ps
module tb_stage;
  logic clk_ser = 0, rst_n = 0, clk_word, word_high, tree = 0;
  logic [15:0] word = '0;
  logic [7:0] ser_data;
  int edges = 0, rises = 0, launched = 0;
  int launch_edge [64];

  word_clock divider (.clk_ser, .rst_n, .clk_word, .word_high);
  serializer stage (.clk_ser, .rst_n, .word_high, .word, .ser_data);
  always #0.25 clk_ser = ~clk_ser;

  // word clock tree as a transport delay, and the word register at its end
  always @(clk_word) tree <= #(TREE_NS) clk_word;
  always @(posedge clk_word) if (rises < 64) begin
    launch_edge[rises] = edges;
    rises++;
  end
  always @(posedge tree) if (launched < 64) begin
    word <= {8'(launched * 2 + 128), 8'(launched * 2 + 1)};
    launched++;
  end

  always @(posedge clk_ser) begin
    edges++;
    #0.1;
    for (int n = 0; n < launched; n++)
      if (ser_data == 8'(n * 2 + 1)) $display("word %0d low %0d", n, edges - launch_edge[n]);
      else if (ser_data == 8'(n * 2 + 128)) $display("word %0d high %0d", n, edges - launch_edge[n]);
  end

  initial begin
    #2.1 rst_n = 1;
    #40 $finish(0);
  end
endmodule
"""


def stage_latency(tmp_path, tree_ns):
    """clk_ser edges from the word clock's rising edge to each byte of the words it launched."""
    bench = tmp_path / f"tb_stage_{tree_ns}.sv"
    bench.write_text(STAGE_BENCH.replace("TREE_NS", repr(tree_ns)))
    image = tmp_path / f"stage_{tree_ns}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_stage", "-o", str(image), str(ROOT / "rtl" / "word_clock.sv"),
                    str(ROOT / "rtl" / "serializer.sv"), str(bench)], check=True)
    out = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, check=True).stdout
    seen = {}
    for line in out.splitlines():
        _, number, byte, edges = line.split()
        seen.setdefault((int(number), byte), set()).add(int(edges))
    return seen


def test_the_stage_takes_the_word_at_the_next_word_clock_edge(tmp_path):
    # the low byte leaves two clk_ser edges after the word clock edge that launched the word
    # and the high byte three, for a word clock tree from 0.05 ns up to beyond a clk_ser period
    for tree_ns in (0.05, 0.45, 0.8):
        seen = stage_latency(tmp_path, tree_ns)
        words = sorted({number for number, _ in seen})
        assert len(words) >= 30, tree_ns
        for number in words[1:-1]:
            assert seen[(number, "low")] == {2} and seen[(number, "high")] == {3}, (tree_ns, number)


def test_a_tree_longer_than_a_word_misses_the_capture(tmp_path):
    # at 1.1 ns each word is taken one word later than its launch edge promises
    seen = stage_latency(tmp_path, 1.1)
    words = sorted({number for number, _ in seen})
    assert len(words) >= 30
    for number in words[1:-1]:
        assert seen[(number, "low")] == {4} and seen[(number, "high")] == {5}, number
