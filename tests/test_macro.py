import numpy as np
import pytest

from measure import macro, pattern, rawfile
from tests.macro_waves import VDD, synthesize

CYCLES = pattern.timed([
    pattern.idle(),
    pattern.write(0, 0b0000),
    pattern.read(0, 0b0000),
    pattern.read(1, 0b1111),
    pattern.write(2, 0b0101),
    pattern.read(2, 0b0101),
    pattern.idle(),
])


def test_clean_run_has_no_errors_and_known_access():
    figures = macro.measure(synthesize(CYCLES, access_ns=1.5), CYCLES, VDD)
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["split_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["sae_missing"] == 0


def test_access_tracks_a_slower_macro():
    figures = macro.measure(synthesize(CYCLES, access_ns=3.0), CYCLES, VDD)
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.02)


def test_wrong_bit_counts_each_sample_until_the_next_read():
    # read at index 3 returns bit 2 wrong; its own sample and the write at index 4 keep it
    data = synthesize(CYCLES, q_override={3: 0b1011})
    figures = macro.measure(data, CYCLES, VDD)
    assert figures["errors"] == 2
    assert figures["access_ns"] == pytest.approx(CYCLES[3].end_ns - CYCLES[3].fall_ns, abs=0.06)


def test_undecided_bit_is_an_error():
    data = synthesize(CYCLES)
    t = data["time"] * 1e9
    window = (t > CYCLES[5].fall_ns + 2) & (t < CYCLES[5].end_ns)
    data["v(q0)"][window] = 0.5 * VDD
    assert macro.measure(data, CYCLES, VDD)["errors"] == 1


def test_truncated_run_counts_unread_bits():
    data = synthesize(CYCLES)
    keep = data["time"] < CYCLES[3].start_ns * 1e-9
    short = {name: values[keep] for name, values in data.items()}
    samples = pattern.expected_samples(CYCLES)
    unread = sum(1 for sample_ns, _ in samples if sample_ns > CYCLES[3].start_ns) * pattern.BITS
    assert macro.measure(short, CYCLES, VDD)["errors"] == unread


@pytest.mark.parametrize("first, second", [(60e-3, 140e-3), (140e-3, 60e-3)])
def test_split_takes_the_worst_read_in_either_order(first, second):
    data = synthesize(CYCLES, split_override={(2, 1): first, (5, 3): second})
    assert macro.measure(data, CYCLES, VDD)["split_mv"] == pytest.approx(60.0, abs=0.5)


def test_split_is_negative_when_the_lines_are_swapped():
    data = synthesize(CYCLES)
    for bit in range(pattern.BITS):
        data[f"v(xmem.dl{bit})"], data[f"v(xmem.dlb{bit})"] = data[f"v(xmem.dlb{bit})"], data[f"v(xmem.dl{bit})"]
    assert macro.measure(data, CYCLES, VDD)["split_mv"] == pytest.approx(-100.0, abs=0.5)


def test_missing_sense_enable_fails_the_split():
    data = synthesize(CYCLES)
    data["v(xmem.sae)"][:] = 0.0
    figures = macro.measure(data, CYCLES, VDD)
    assert figures["sae_missing"] == 3
    assert figures["split_mv"] < -1000


def test_overlap_reports_the_second_highest_wordline():
    data = synthesize(CYCLES)
    t = data["time"] * 1e9
    data["v(xmem.wl7)"][(t > 26) & (t < 27)] = 0.3 * VDD
    assert macro.measure(data, CYCLES, VDD)["wl_overlap_pct"] == pytest.approx(30.0, abs=0.01)


def test_overlap_leaves_out_the_start_up_cycle():
    data = synthesize(CYCLES)
    t = data["time"] * 1e9
    first_end = CYCLES[0].end_ns
    for row in (3, 7):
        data[f"v(xmem.wl{row})"][t < first_end - 1] = 0.9 * VDD
    data["v(xmem.wl7)"][(t > first_end + 16) & (t < first_end + 17)] = 0.2 * VDD
    assert macro.measure(data, CYCLES, VDD)["wl_overlap_pct"] == pytest.approx(20.0, abs=0.01)


def test_missing_vector_fails():
    data = synthesize(CYCLES)
    del data["v(q2)"]
    with pytest.raises(macro.MeasureError):
        macro.measure(data, CYCLES, VDD)


def test_no_clock_edge_fails():
    data = synthesize(CYCLES)
    data["v(clk)"][:] = VDD
    with pytest.raises(macro.MeasureError):
        macro.measure(data, CYCLES, VDD)


def test_raw_file_round_trip(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.linspace(0, 1.2, 11)}
    path = tmp_path / "run.raw"
    rawfile.write(path, vectors)
    back = rawfile.read(path)
    assert np.allclose(back["v(a)"], vectors["v(a)"])


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    rawfile.write(path, {"time": np.linspace(0, 1e-9, 11), "v(a)": np.zeros(11)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: x\nNo. Points: many\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(FileNotFoundError):
        macro.main(["macro", "macro"])


def test_run_statistics_are_read_from_the_log():
    text = "Transient iterations = 1234\nTransient timepoints = 567\nTransient analysis time = 12.5\n"
    assert macro.run_statistics(text) == {"tran_iterations": 1234, "tran_timepoints": 567, "tran_cpu_s": 12.5}


def test_read_path_gives_each_edge_of_the_read():
    data = synthesize(CYCLES, eval_ns=0.3, wordline_ns=0.5, sae_ns=1.0, sense_ns=1.2, access_ns=1.5)
    figures = macro.measure(data, CYCLES, VDD, path=True)
    assert figures["path_eval_ns"] == pytest.approx(0.3, abs=0.011)
    assert figures["path_wordline_ns"] == pytest.approx(0.5, abs=0.011)
    assert figures["path_sae_ns"] == pytest.approx(1.0, abs=0.011)
    assert figures["path_sense_ns"] == pytest.approx(1.2, abs=0.011)
    assert figures["path_q_ns"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("slow", [3, 5])
def test_read_path_times_the_slowest_read_in_either_order(slow):
    data = synthesize(CYCLES, access_override={slow: 2.4})
    assert macro.measure(data, CYCLES, VDD, path=True)["path_q_ns"] == pytest.approx(2.4, abs=0.02)


def test_read_path_needs_the_sense_amplifier_outputs():
    data = synthesize(CYCLES)
    del data["v(xmem.saob1)"]
    with pytest.raises(macro.MeasureError):
        macro.measure(data, CYCLES, VDD, path=True)


def test_unresolved_sense_amplifier_fails_the_read_path():
    data = synthesize(CYCLES)
    for bit in range(pattern.BITS):
        data[f"v(xmem.sao{bit})"][:] = 0.0
        data[f"v(xmem.saob{bit})"][:] = 0.0
    with pytest.raises(macro.MeasureError):
        macro.measure(data, CYCLES, VDD, path=True)
