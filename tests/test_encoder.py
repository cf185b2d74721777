"""Encoder bench and flow reports"""

import json

import pytest

from squall import encoder_bench, encoder_flow
from squall.encoder_bench import BenchError
from squall.encoder_flow import FlowError

BENCH_OUTPUT = """encoder bench: every single bubble
mismatch at 200.0 ns: d 2, expected 1
encoder bench: 3343 checks
failures = 7
"""


def metrics(**values):
    return json.dumps({"finish__timing__setup__tns": -3.0, **values})


def test_bench_figure():
    print("reading failures from a bench's output")
    assert encoder_bench.read_figure(BENCH_OUTPUT, "failures") == 7


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = x\n", "failures = -1\n", "failures = 2.5\n",
                                  "failures = 0\nfailures = 0\n", "unknown_outputs = 0\n"])
def test_bench_figure_missing_or_garbled(text):
    print(f"reading failures from {text!r}")
    with pytest.raises(BenchError):
        encoder_bench.read_figure(text, "failures")


def test_failed_tool_stops_the_bench(tmp_path):
    print("running a tool that exits with 1")
    with pytest.raises(BenchError):
        encoder_bench.run(["false"], tmp_path / "false.log")
    assert (tmp_path / "false.log").is_file()


def test_bench_that_does_not_compile(tmp_path):
    print("compiling a bench that is missing")
    with pytest.raises(BenchError):
        encoder_bench.run_bench(tmp_path, str(tmp_path / "missing_tb.sv"), "missing_tb", "failures")


def test_slacks_in_both_orders():
    print("reading setup and hold slack from final metrics")
    text = metrics(finish__timing__setup__ws=0.553463, finish__timing__hold__ws=0.436708)
    assert encoder_flow.read_slacks(text) == (0.553463, 0.436708)
    text = metrics(finish__timing__setup__ws=-0.25, finish__timing__hold__ws=1.5)
    assert encoder_flow.read_slacks(text) == (-0.25, 1.5)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[0.5, 0.4]",
    metrics(finish__timing__setup__ws=0.5),
    metrics(finish__timing__setup__ws="0.5", finish__timing__hold__ws=0.4),
    metrics(finish__timing__setup__ws=None, finish__timing__hold__ws=0.4),
    metrics(finish__timing__setup__ws=1e30, finish__timing__hold__ws=0.4),
    metrics(finish__timing__setup__ws=0.5, finish__timing__hold__ws=-1e30),
    '{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.4}',
])
def test_slacks_missing_or_garbled(text):
    print(f"reading slacks from {text[:60]!r}")
    with pytest.raises(FlowError):
        encoder_flow.read_slacks(text)


def test_route_violations():
    print("reading the router's violation count")
    assert encoder_flow.read_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert encoder_flow.read_violations('{"detailedroute__route__drc_errors__iter:0": 4, '
                                        '"detailedroute__route__drc_errors": 3}') == 3


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 1.5}',
                                  '{"detailedroute__route__drc_errors": true}'])
def test_route_violations_missing_or_garbled(text):
    print(f"reading violations from {text!r}")
    with pytest.raises(FlowError):
        encoder_flow.read_violations(text)


def test_both_corners_loaded():
    print("checking that the final report loaded both corners")
    log = ("read_liberty -corner slow /lib/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
           "read_liberty -corner fast /lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")
    encoder_flow.check_corners(log)
    with pytest.raises(FlowError):
        encoder_flow.check_corners(log.splitlines()[0])
    with pytest.raises(FlowError):
        encoder_flow.check_corners("read_liberty /lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n")


def test_missing_report(tmp_path):
    print(f"reading a report that is not in {tmp_path}")
    with pytest.raises(FlowError):
        encoder_flow.read_file(tmp_path, encoder_flow.FINAL_METRICS)
