# ------------------------------------------------------------------------------
# test_logic_bench.py  ·  tests of the logic bench runner
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402


# ------------------------------------------------------------------------------
# Figure parsing
# ------------------------------------------------------------------------------

def test_known_line():
    log = "mid  codes 120/129\nworst case: 1270 cycles\nfailures = 3\n$finish called\n"
    assert logic_bench.parse_figure(log, "failures") == 3


def test_other_figure_ignored():
    log = "unknown_outputs = 7\nfailures = 0\n"
    assert logic_bench.parse_figure(log, "failures") == 0
    assert logic_bench.parse_figure(log, "unknown_outputs") == 7


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure("worst case: 1270 cycles\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures =", "failures = -1",
                                  "failures = 2.5", "failures = 1 2", "failures = nan"])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(f"{line}\n", "failures")


@pytest.mark.parametrize("log", ["failures = 0\nfailures = 4\n", "failures = 4\nfailures = 0\n"])
def test_repeated_line_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_figure(log, "failures")


def test_log_keeps_one_figure():
    lines = logic_bench.log_lines("case a\nfailures = 2\nworst case: 9 cycles\n")
    assert lines == ["case a", "worst case: 9 cycles"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


@needs_icarus
def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench("reset", tmp_path, root=tmp_path)


@needs_icarus
def test_compile_error_fails(tmp_path):
    for source in logic_bench.BENCHES["reset"]["sources"]:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("module broken(;\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench("reset", tmp_path, root=tmp_path)


@needs_icarus
def test_reset_bench_runs(tmp_path):
    value, lines = logic_bench.run_bench("reset", tmp_path)
    assert value == 0
    assert not any(line.startswith("unknown_outputs") for line in lines)


@needs_icarus
def test_logic_bench_runs(tmp_path):
    value, lines = logic_bench.run_bench("bench", tmp_path)
    assert value == 0
    for name in ("START at the floor 0", "no carrier, rise", "CMP stuck high", "CMP stuck low",
                 "plant_bowl_typical"):
        assert any(line.startswith(name) for line in lines), name


# ------------------------------------------------------------------------------
# Replay parsing
# ------------------------------------------------------------------------------

REPLAY_LOG = ("code 10 16 128\ncode 18 32 128\ncode 25 28 100\n"
              "cap = 28\ndac = 100\ncycles = 40\nstrobes = 6\n"
              "/work/tb/replay_tb.sv:89: $finish called at 4305100 (1ps)\n")


def test_replay_read_back():
    result = logic_bench.parse_replay(REPLAY_LOG)
    assert result == {"cap": 28, "dac": 100, "cycles": 40, "strobes": 6,
                      "trace": [(10, 16, 128), (18, 32, 128), (25, 28, 100)]}


@pytest.mark.parametrize("change", [
    ("cap = 28\n", ""),                                  # missing figure
    ("strobes = 6\n", "strobes = 6\nstrobes = 6\n"),     # repeated figure
    ("dac = 100\n", "dac = 1O0\n"),                      # garbled figure
    ("code 18 32 128\n", "code 18 32\n"),                # garbled code line
    ("code 18 32 128\n", "code 18 32 128 0\n"),
    ("code 18 32 128\n", "code 18 256 128\n"),           # code out of range
    ("code 18 32 128\n", "code 26 32 128\n"),            # cycles out of order
    ("code 25 28 100\n", "code 25 28 101\n"),            # trace ends off the figures
    ("cycles = 40\n", "cycles = 20\n"),
    ("cap = 28\n", "cap = 28\nFATAL: model_plant: strobe 1025\n"),   # any other line
])
def test_replay_bad_log_fails(change):
    old, new = change
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_replay(REPLAY_LOG.replace(old, new))


# ------------------------------------------------------------------------------
# Plant cases
# ------------------------------------------------------------------------------

BOWL = {
    "cap_null": 150.3, "dac_null": 90.6, "cap_curvature_nv": 28000, "dac_curvature_nv": 600,
    "coupling": 0.0, "floor_nv": 250000, "compression_nv": 500000000,
    "offset_nv": 20000, "pedestal_nv": 10000, "droop_nv_per_cycle": -20,
    "memory_rise_ppm": 100000, "memory_fall_ppm": 100000,
    "noise_rms_nv": 0, "noise_seed": 3, "noise_lines": 1024,
}


def test_bowl_known_values():
    bowl = dict(BOWL, cap_null=100.0, dac_null=50.0, coupling=0.5)
    table = logic_bench.bowl_detector(bowl)
    assert table[100 * 256 + 50] == 250000
    assert table[101 * 256 + 50] == round(250000 + 28000 / (1 + 28000 / 500000000))
    # one DAC code off moves the cap error by the coupling
    assert table[100 * 256 + 52] == round(250000 + (28000 * 1.0 + 600 * 4) / (1 + 30400 / 500000000))
    assert min(range(len(table)), key=table.__getitem__) == 100 * 256 + 50


def test_committed_cases_hold_their_minimum():
    paths = sorted((logic_bench.ROOT / logic_bench.CASE_DIR).glob(logic_bench.CASE_PATTERN))
    assert paths
    for path in paths:
        case = logic_bench.read_case(path)
        if case["kind"] != "bowl":
            continue
        bowl, expect = case["bowl"], case["expect"]
        assert expect["cap"][0] <= bowl["cap_null"] <= expect["cap"][1]
        assert expect["dac"][0] <= bowl["dac_null"] <= expect["dac"][1]


@pytest.mark.parametrize("expect", [
    {"cap": [10, 20], "dac": [30, 40]},
    {"cap": [10, 20], "dac": [30, 40], "cycles_max": 2049},
    {"cap": [20, 10], "dac": [30, 40], "cycles_max": 2048},
    {"cap": [10, 256], "dac": [30, 40], "cycles_max": 2048},
    {"cap": [10.5, 20], "dac": [30, 40], "cycles_max": 2048},
])
def test_bad_expect_fails(tmp_path, expect):
    path = tmp_path / "plant_bad.json"
    path.write_text(json.dumps({"kind": "bowl", "bowl": BOWL, "expect": expect}))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_case(path)


def test_no_case_files_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.write_cases(tmp_path, root=tmp_path)


def test_garbled_model_case_fails(tmp_path):
    case = {"kind": "model", "model": {}, "expect": {"cap": [0, 255], "dac": [0, 255], "cycles_max": 2048}}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.write_plant(case, tmp_path / "plant", root=tmp_path)


def test_bowl_missing_key_fails(tmp_path):
    bowl = dict(BOWL)
    del bowl["droop_nv_per_cycle"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.write_bowl(bowl, tmp_path / "plant")


# ------------------------------------------------------------------------------
# Plant module
# ------------------------------------------------------------------------------

PROBE_TB = """
`timescale 1ns/1ps
module probe_tb;
    logic       CLK = 1'b0, SAMPLE = 1'b1, STROBE = 1'b0, CMP;
    logic [7:0] CAP = 8'd0, DAC = 8'd128;
    integer     strobes = 0;

    model_plant plant (.CLK(CLK), .CAP(CAP), .DAC(DAC), .SAMPLE(SAMPLE), .STROBE(STROBE), .CMP(CMP));
    always #50 CLK = ~CLK;

    task automatic step(input logic [7:0] cap, input logic sample, input logic strobe);
        @(posedge CLK);
        #1;
        CAP = cap; DAC = 8'd0; SAMPLE = sample; STROBE = strobe;
        @(negedge CLK);
        #1;
        $display("held %0.1f cmp %b", plant.held, CMP);
    endtask

    initial begin
        if (!$value$plusargs("strobes=%d", strobes)) strobes = 2;
        step(8'd1, 1'b1, 1'b0);
        step(8'd1, 1'b0, 1'b0);
        repeat (strobes) step(8'd1, 1'b0, 1'b1);
        step(8'd0, 1'b1, 1'b0);
        $finish;
    end
endmodule
"""


def probe_folder(folder, noise_lines=1024):
    detector = [1_000_000] * 65536
    detector[0 * 256 + 128] = 1_100_000
    detector[1 * 256 + 0] = 2_000_000
    noise = [-150, -350] + [0] * (noise_lines - 2)
    constants = {"offset_nv": -224_000, "pedestal_nv": 1000, "droop_nv_per_cycle": -100,
                 "memory_rise_ppm": 250_000, "memory_fall_ppm": 500_000}
    logic_bench.write_plant_folder(folder, detector, noise, constants)


def run_probe(tmp_path, folder, strobes=2):
    source = tmp_path / "probe_tb.sv"
    source.write_text(PROBE_TB)
    image = tmp_path / "probe.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "probe_tb",
                               str(logic_bench.ROOT / "tb/model_plant.sv"), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(image), f"+plant={folder}", f"+strobes={strobes}"],
                          capture_output=True, text=True)


@needs_icarus
def test_plant_known_answer(tmp_path):
    probe_folder(tmp_path / "plant")
    run = run_probe(tmp_path, tmp_path / "plant")
    assert run.returncode == 0, run.stdout + run.stderr
    steps = [line for line in run.stdout.splitlines() if line.startswith("held")]
    # held starts at CAP 0 DAC 128, a rise keeps a quarter, SAMPLE falling adds the
    # pedestal, every cycle of hold the droop, and a fall keeps half
    assert steps == [
        "held 1775000.0 cmp 0",     # 2e6 + 0.25 * (1.1e6 - 2e6)
        "held 1775900.0 cmp 0",
        "held 1775800.0 cmp 1",     # 2e6 - 224000 - 150 - 1775800 = +50
        "held 1775700.0 cmp 0",     # 2e6 - 224000 - 350 - 1775700 = -50
        "held 1387850.0 cmp 0",     # 1e6 + 0.5 * 775700
    ]


@needs_icarus
def test_plant_strobe_past_noise_fails(tmp_path):
    probe_folder(tmp_path / "plant")
    run = run_probe(tmp_path, tmp_path / "plant", strobes=1025)
    assert run.returncode != 0
    assert "strobe 1025" in run.stdout + run.stderr


# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def replay_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("replay")


@needs_icarus
def test_replay_ends_at_bowl_minimum(tmp_path, monkeypatch):
    # relative folders, as a caller in its own run folder passes them
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    logic_bench.write_bowl(BOWL, "plant")
    result = logic_bench.replay("plant", "run")
    assert result["cap"] == 150
    assert result["dac"] in (90, 91)
    assert 0 < result["cycles"] < 2048
    assert 0 < result["strobes"] < 1024
    assert result["trace"][0] == (10, 16, 128)
    assert result["trace"][-1][1:] == (result["cap"], result["dac"])


def drop_key(folder):
    text = (folder / "plant.txt").read_text().splitlines(keepends=True)
    (folder / "plant.txt").write_text("".join(line for line in text if not line.startswith("pedestal_nv")))


def edit_line(name, index, new):
    def edit(folder):
        lines = (folder / name).read_text().splitlines(keepends=True)
        lines[index] = new
        (folder / name).write_text("".join(lines))
    return edit


def append(name, text):
    def edit(folder):
        with open(folder / name, "a") as handle:
            handle.write(text)
    return edit


def truncate(name, lines):
    def edit(folder):
        kept = (folder / name).read_text().splitlines(keepends=True)[:lines]
        (folder / name).write_text("".join(kept))
    return edit


@needs_icarus
@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "noise.hex").unlink(),
    lambda folder: (folder / "detector.hex").unlink(),
    lambda folder: (folder / "plant.txt").unlink(),
    drop_key,
    append("plant.txt", "offset_nv 5\n"),
    append("plant.txt", "gain_nv 5\n"),
    edit_line("plant.txt", 0, "offset_nv 12x\n"),
    edit_line("plant.txt", 0, "offset_nv\n"),
    edit_line("plant.txt", 3, "memory_rise_ppm 1000000\n"),
    truncate("detector.hex", 65535),
    append("detector.hex", "00000000\n"),
    edit_line("detector.hex", 300, "0003d0zz\n"),
    edit_line("detector.hex", 301, "3d090\n"),
    truncate("noise.hex", 1023),
    edit_line("noise.hex", 5, "-0000001\n"),
], ids=["no noise", "no detector", "no constants", "missing key", "repeated key", "unknown key",
        "garbled value", "no value", "memory of one", "short detector", "long detector",
        "unknown digits", "short line", "short noise", "signed noise"])
def test_replay_bad_folder_fails(tmp_path, replay_dir, damage):
    logic_bench.write_bowl(BOWL, tmp_path / "plant")
    damage(tmp_path / "plant")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.replay(tmp_path / "plant", replay_dir)

