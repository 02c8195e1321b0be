import pytest

from verif import run


def bench_output(failures=0, drop=None, extra=()):
    lines = []
    for bench, checks in run.EXPECTED.items():
        for check in checks:
            if (bench, check) != drop:
                lines.append(f"result {bench} {check} failures {failures} cases 12 results")
        lines.append(f"result {bench} end")
    return "\n".join(["fail rtl CONVERSIONS at 1.0 us: an example", *lines, *extra]) + "\n"


# engine bench output

def test_every_check_is_read():
    results = run.parse_bench(bench_output(failures=3))
    assert len(results) == sum(len(checks) for checks in run.EXPECTED.values())
    assert results[("gates", "ORDER")] == (3, 12, "results")


def test_missing_check_fails():
    with pytest.raises(run.BenchError, match="no result of gates ORDER"):
        run.parse_bench(bench_output(drop=("gates", "ORDER")))


def test_unfinished_bench_fails():
    text = bench_output().replace("result gates end\n", "")
    with pytest.raises(run.BenchError, match="did not finish"):
        run.parse_bench(text)


def test_malformed_result_line_fails():
    with pytest.raises(run.BenchError, match="unparsed"):
        run.parse_bench(bench_output(extra=["result gates ORDER failures many cases 3"]))


def test_check_that_checked_nothing_fails():
    text = bench_output().replace("result rtl TIMEOUTS failures 0 cases 12", "result rtl TIMEOUTS failures 0 cases 0")
    with pytest.raises(run.BenchError, match="checked nothing"):
        run.parse_bench(text)


def test_repeated_check_fails():
    with pytest.raises(run.BenchError, match="twice"):
        run.parse_bench(bench_output(extra=["result rtl TIMEOUTS failures 0 cases 3 results"]))


def test_unknown_check_fails():
    with pytest.raises(run.BenchError, match="unexpected"):
        run.parse_bench(bench_output(extra=["result rtl ORDER failures 0 cases 3 races"]))


def test_empty_output_fails():
    with pytest.raises(run.BenchError):
        run.parse_bench("")


# reset test output

def test_reset_figures_are_read():
    text = "reset_samples = 61\nreset_rising_edges = 30\nreset_unknown_bits = 4\n$finish called\n"
    assert run.parse_reset(text) == (4, 61, 30)


@pytest.mark.parametrize("missing", ["reset_samples", "reset_rising_edges", "reset_unknown_bits"])
def test_missing_reset_figure_fails(missing):
    lines = ["reset_samples = 61", "reset_rising_edges = 30", "reset_unknown_bits = 0"]
    text = "\n".join(line for line in lines if not line.startswith(missing))
    with pytest.raises(run.BenchError, match=missing):
        run.parse_reset(text)


def test_too_few_sampled_edges_fail():
    with pytest.raises(run.BenchError, match="fewer than"):
        run.parse_reset("reset_samples = 41\nreset_rising_edges = 20\nreset_unknown_bits = 0\n")


def test_unknown_count_that_is_not_a_number_fails():
    with pytest.raises(run.BenchError, match="reset_unknown_bits"):
        run.parse_reset("reset_samples = 61\nreset_rising_edges = 30\nreset_unknown_bits = x\n")


# timed netlist

NETLIST = """module sar_engine_gates(clk, a, b, y);
  input clk;
  input a;
  input b;
  output [1:0] y;
  wire _0_;
  wire _1_;
  reg q;
  assign _0_ = a & ~(b);
  assign _1_ = _0_ | q;
  assign y[0] = ~(_1_ ^ 1'h1);
  assign y[1] = q;
  always @(posedge clk)
    q <= _1_;
endmodule
"""


def test_every_assign_gets_the_delay():
    text, _ = run.timed_netlist(NETLIST, 0.3)
    assert text.startswith("`timescale 1ns/1ps\n")
    assert text.count("assign #0.3 ") == 4
    assert "q <= _1_;" in text


def test_depth_counts_gates_and_skips_literals():
    _, deepest = run.timed_netlist(NETLIST, 0.3)
    assert deepest == 3


def test_vector_read_whole_takes_its_deepest_bit():
    assert run.gate_depth([("v[0]", "a"), ("v[1]", "~v[0]"), ("z", "^v")]) == 3


def test_combinational_loop_fails():
    with pytest.raises(run.BenchError, match="loop"):
        run.gate_depth([("x", "y & a"), ("y", "~x")])


def test_netlist_without_assigns_fails():
    with pytest.raises(run.BenchError):
        run.timed_netlist("module m(input a, output reg q);\nendmodule\n", 0.3)


# the script as a whole

def test_missing_tool_exits_without_figures(monkeypatch, capsys):
    monkeypatch.setattr(run.shutil, "which", lambda tool: None if tool == "iverilog" else "/usr/bin/" + tool)
    assert run.main([]) == 1
    captured = capsys.readouterr()
    assert "missing tools: iverilog" in captured.err
    assert "bench_failures" not in captured.out


def test_build_folder_in_the_source_tree_is_refused():
    with pytest.raises(run.BenchError, match="source tree"):
        run.build_folder(run.ROOT / "verif" / "obj")


def test_failed_stage_prints_no_figures(monkeypatch, tmp_path, capsys):
    def broken(*args):
        raise run.BenchError("yosys exited with 1")

    monkeypatch.setattr(run, "synthesise", broken)
    monkeypatch.setattr(run, "run_reset_test", lambda rtl, folder: (0, 61, 30))
    assert run.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "yosys exited with 1" in captured.err
    assert "reset_unknown_outputs" not in captured.out
    assert "bench_failures" not in captured.out
