import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cmddeck  # noqa: E402
import ifcmeas  # noqa: E402
from ifcmeas import MeasureError  # noqa: E402
from postrun import figure, run_post  # noqa: E402

CASES = os.path.join(HERE, "cases")


def ring_ramp(period, slope, v_t, cycles, step):
    """RAMP1 of an ideal ring: rises at `slope` for 2T/3 (clamped at 1.2 V), held at 0 for T/3."""
    t, v = [], []
    n = int(round(cycles * period / step))
    for k in range(n + 1):
        time = k * step
        phase = time % period
        v.append(min(1.2, slope * phase) if phase < 2 * period / 3 else 0.0)
        t.append(time)
    return t, v


def write_wrdata(path, t, columns, names=("time", "v(clk)")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k, time in enumerate(t):
            handle.write(" ".join([f"{time:.12e}"] + [f"{c[k]:.9e}" for c in columns]) + "\n")


# --- frequency against a ramp of known slope -------------------------------------------

def test_ramp_of_known_slope_gives_its_frequency():
    v_t, slope = 0.45, 0.45 / 33.3e-9          # crosses V_T a third of a 100 ns period in
    t, v = ring_ramp(100e-9, slope, v_t, 30, 0.1e-9)
    f = ifcmeas.mean_frequency(t, v, v_t, "rise", skip=2, min_periods=20)
    assert f == pytest.approx(10e6, rel=1e-4)


def test_crossing_lands_where_the_slope_puts_it():
    v_t, slope = 0.45, 0.45 / 33.3e-9
    t, v = ring_ramp(100e-9, slope, v_t, 3, 0.1e-9)
    rising = ifcmeas.crossings(t, v, v_t, "rise")
    assert rising[0] == pytest.approx(v_t / slope, rel=1e-3)      # 33.3 ns, not 66.7
    falling = ifcmeas.crossings(t, v, v_t, "fall")
    assert falling[0] == pytest.approx(200e-9 / 3, rel=2e-3)     # the reset, not the ramp
    assert rising[0] < falling[0]


def test_both_edges_counted_would_double_the_frequency():
    # a square wave: rising and falling crossings alternate; only like edges make a period
    t = [k * 1e-9 for k in range(2001)]
    v = [1.2 if (k // 50) % 2 else 0.0 for k in range(2001)]
    f = ifcmeas.mean_frequency(t, v, 0.6, "rise", skip=1, min_periods=10)
    assert f == pytest.approx(10e6, rel=2e-2)
    assert not f == pytest.approx(20e6, rel=0.2)


def test_too_few_periods_fail():
    t, v = ring_ramp(100e-9, 0.45 / 33.3e-9, 0.45, 5, 0.1e-9)
    with pytest.raises(MeasureError):
        ifcmeas.mean_frequency(t, v, 0.45, "rise", skip=2, min_periods=20)


def test_flat_clock_fails():
    with pytest.raises(MeasureError):
        ifcmeas.mean_frequency([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.6)


def test_step_coarser_than_bound_fails():
    t, v = ring_ramp(100e-9, 0.45 / 33.3e-9, 0.45, 30, 0.5e-9)
    with pytest.raises(MeasureError):
        ifcmeas.mean_frequency(t, v, 0.45, max_step=0.14e-9)
    assert ifcmeas.mean_frequency(t, v, 0.45, max_step=0.5e-9) == pytest.approx(10e6, rel=1e-3)


def test_bad_edge_name_fails():
    with pytest.raises(MeasureError):
        ifcmeas.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# --- INL after an end-point fit ------------------------------------------------------

CURRENTS = ifcmeas.log_points(20e-9, 2e-6, 7)


def test_straight_line_has_no_inl():
    freqs = [5e12 * i + 1e3 for i in CURRENTS]
    assert ifcmeas.inl_endpoint_pct(CURRENTS, freqs) == pytest.approx(0.0, abs=1e-9)


def test_bow_of_known_size():
    # f = a I (1 - b I): deviation from the end-point line is a b I (I_n - I) ... worst at mid
    a, b = 5e12, 1e4
    freqs = [a * i * (1 - b * i) for i in CURRENTS]
    lo, hi = CURRENTS[0], CURRENTS[-1]
    line = [freqs[0] + (i - lo) * (freqs[-1] - freqs[0]) / (hi - lo) for i in CURRENTS]
    expect = 100 * max(abs(f - g) for f, g in zip(freqs, line)) / freqs[-1]
    got = ifcmeas.inl_endpoint_pct(CURRENTS, freqs)
    assert got == pytest.approx(expect, rel=1e-9)
    assert got == pytest.approx(100 * a * b * (hi - 928.3e-9) * (928.3e-9 - lo) / freqs[-1], rel=0.02)


@pytest.mark.parametrize("order", [(+1, -2), (-2, +1), (+2, -1), (-1, +2)])
def test_worst_deviation_whichever_its_sign_and_place(order):
    freqs = [5e12 * i for i in CURRENTS]
    full = freqs[-1]
    freqs[2] += order[0] * 0.01 * full
    freqs[4] += order[1] * 0.01 * full
    assert ifcmeas.inl_endpoint_pct(CURRENTS, freqs) == pytest.approx(2.0, rel=1e-9)


def test_each_point_error_in_its_own_place_and_sign():
    freqs = [5e12 * i for i in CURRENTS]
    full = freqs[-1]
    freqs[2] += 0.01 * full
    freqs[4] -= 0.02 * full
    errors = ifcmeas.endpoint_errors_pct(CURRENTS[::-1], freqs[::-1])[::-1]
    assert errors == pytest.approx([0.0, 0.0, 1.0, 0.0, -2.0, 0.0, 0.0], abs=1e-9)


def test_points_in_any_order():
    freqs = [5e12 * i * (1 - 1e4 * i) for i in CURRENTS]
    assert ifcmeas.inl_endpoint_pct(CURRENTS[::-1], freqs[::-1]) == pytest.approx(
        ifcmeas.inl_endpoint_pct(CURRENTS, freqs))


@pytest.mark.parametrize("currents,freqs", [
    ([1e-6, 2e-6], [1.0, 2.0]),                       # too few
    ([1e-6, 2e-6, 3e-6], [1.0, 2.0]),                 # unequal lengths
    ([1e-6, 1e-6, 3e-6], [1.0, 2.0, 3.0]),            # same current twice
    ([1e-6, 2e-6, 3e-6], [1.0, float("nan"), 3.0]),   # not a number
    ([1e-6, 2e-6, 3e-6], [1.0, 2.0, 0.0]),            # no full scale
])
def test_unfit_inl_input_fails(currents, freqs):
    with pytest.raises(MeasureError):
        ifcmeas.inl_endpoint_pct(currents, freqs)


# --- code error and full-scale code --------------------------------------------------

def test_full_scale_counts_known_answer():
    assert ifcmeas.fs_counts(10e6, 96) == pytest.approx(29296.875)
    assert ifcmeas.fs_counts(20e6, 96) == pytest.approx(2 * 29296.875)
    assert ifcmeas.fs_counts(10e6, 96, f_ref=3.2768e6) == pytest.approx(292.96875)


@pytest.mark.parametrize("f,cycles", [(-1.0, 96), (1e7, 0), (1e7, 96.0), (float("inf"), 96)])
def test_full_scale_counts_refuses_bad_input(f, cycles):
    with pytest.raises(MeasureError):
        ifcmeas.fs_counts(f, cycles)


def test_code_errors_known_answer():
    errors = ifcmeas.code_errors([960, 961, 962], 10.004e6, 96e-6)
    assert errors == pytest.approx([0.384, 0.616, 1.616])


@pytest.mark.parametrize("codes", [[], [-1], [65536], [960.5]])
def test_code_errors_refuses_bad_codes(codes):
    with pytest.raises(MeasureError):
        ifcmeas.code_errors(codes, 10e6, 96e-6)


def test_window_read_from_rtl_line():
    assert ifcmeas.window_cycles_from_rtl(os.path.join(CASES, "window_one.sv")) == 96
    assert ifcmeas.rtl_localparam(os.path.join(CASES, "window_one.sv"), "GAP_CYCLES") == 8


def test_window_twice_or_missing_fails():
    with pytest.raises(MeasureError):
        ifcmeas.window_cycles_from_rtl(os.path.join(CASES, "window_two.sv"))
    with pytest.raises(MeasureError):
        ifcmeas.window_cycles_from_rtl(os.path.join(CASES, "window_local.sv"))
    with pytest.raises(MeasureError):
        ifcmeas.rtl_localparam(os.path.join(CASES, "window_one.sv"), "WINDOW_CYCLES")
    with pytest.raises(MeasureError):
        ifcmeas.window_cycles_from_rtl(os.path.join(CASES, "garbled.dat"))
    with pytest.raises(MeasureError):
        ifcmeas.window_cycles_from_rtl(os.path.join(CASES, "no_such_file.sv"))


def test_product_rtl_window_is_read():
    rtl = os.path.join(ROOT, "rtl", "goolic_counter.sv")
    assert ifcmeas.window_cycles_from_rtl(rtl) == 96


def test_value_read_from_a_deck_log():
    assert ifcmeas.read_value(os.path.join(CASES, "convert_window.log"), "convert_window") == 17


def test_value_missing_garbled_or_twice_fails(tmp_path):
    with pytest.raises(MeasureError):
        ifcmeas.read_value(os.path.join(CASES, "convert_window.log"), "other_tag")
    with pytest.raises(MeasureError):
        ifcmeas.read_value(os.path.join(CASES, "no_such_file.log"), "convert_window")
    for text in ["convert_window 17\nconvert_window 17\n", "convert_window 1 7\n",
                 "convert_window x17\n", "convert_window nan\n"]:
        path = tmp_path / "run.log"
        path.write_text(text)
        with pytest.raises(MeasureError):
            ifcmeas.read_value(str(path), "convert_window")


# --- averages and shifts ------------------------------------------------------------

def test_mean_over_ramp_is_its_midpoint():
    t = [k * 1e-9 for k in range(101)]
    y = [2.0 * k for k in range(101)]
    assert ifcmeas.mean_over(t, y, 10.5e-9, 30.5e-9) == pytest.approx(41.0)
    with pytest.raises(MeasureError):
        ifcmeas.mean_over(t, y, 50e-9, 200e-9)


@pytest.mark.parametrize("values,expect", [
    ({1.08: 0.98, 1.2: 1.0, 1.32: 1.01}, 3.0),
    ({1.08: 1.01, 1.2: 1.0, 1.32: 0.98}, 3.0),
    ({1.08: 1.0, 1.2: 2.0, 1.32: 1.0}, 50.0),
])
def test_shift_known_answers(values, expect):
    assert ifcmeas.shift_pct(values, 1.2) == pytest.approx(expect)


def test_shift_without_nominal_fails():
    with pytest.raises(MeasureError):
        ifcmeas.shift_pct({1.08: 1.0, 1.32: 1.0}, 1.2)


# --- files ---------------------------------------------------------------------------

def test_garbled_or_ragged_or_missing_file_fails():
    for name in ("garbled.dat", "ragged.dat", "no_such_file.dat"):
        with pytest.raises(MeasureError):
            ifcmeas.read_wrdata(os.path.join(CASES, name))


def test_time_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "back.dat"
    write_wrdata(path, [0.0, 2e-9, 1e-9], [[0.0, 1.0, 0.0]])
    with pytest.raises(MeasureError):
        ifcmeas.read_wrdata(path)


def test_paired_and_single_scale_layouts_agree(tmp_path):
    t = [0.0, 1e-9, 2e-9]
    single = tmp_path / "single.dat"
    write_wrdata(single, t, [[0.0, 1.0, 2.0], [5.0, 6.0, 7.0]], ("time", "a", "b"))
    paired = tmp_path / "paired.dat"
    write_wrdata(paired, t, [[0.0, 1.0, 2.0], t, [5.0, 6.0, 7.0]], ("time", "a", "time", "b"))
    assert ifcmeas.read_wrdata(single) == ifcmeas.read_wrdata(paired)


@pytest.mark.parametrize("log,count", [
    ("p 0 1e-6 1e-9 a.dat\n", 2),                      # one point missing
    ("p 0 1e-6 1e-9 a.dat\np 0 1e-6 1e-9 a.dat\n", 1),  # given twice
    ("p 0 1e-6 a.dat\n", 1),                           # a field short
    ("p 0 1e-6x 1e-9 a.dat\n", 1),                     # not a number
])
def test_point_lines_missing_or_garbled_fail(tmp_path, log, count):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(MeasureError):
        ifcmeas.read_points(path, "p", count)


# --- the post scripts, end to end on a made-up run folder ------------------------------

def fake_run(folder, tag, points, freq_of):
    lines = []
    for k, value in enumerate(points):
        period = 1.0 / freq_of(value)
        step = period / 400
        t, v = ring_ramp(period, 0.45 / (period / 3), 0.45, 25, step)
        clk = [1.2 if x > 0.45 else 0.0 for x in v]        # a rail-to-rail clock from RAMP1
        write_wrdata(folder / f"{tag}_{k}.dat", t, [clk])
        lines.append(f"{tag} {k} {value:.6e} {step * 1.001:.6e} {tag}_{k}.dat")
    (folder / "run.log").write_text("ngspice chatter\n" + "\n".join(lines) + "\n")


def test_post_inl_end_to_end(tmp_path):
    fake_run(tmp_path, "inl_point", CURRENTS, lambda i: 5e12 * i * (1 - 1e4 * i))
    done = run_post("post_inl.py", tmp_path)
    assert done.returncode == 0, done.stderr
    freqs = [5e12 * i * (1 - 1e4 * i) for i in CURRENTS]
    assert figure(done.stdout, "inl_pct") == pytest.approx(
        ifcmeas.inl_endpoint_pct(CURRENTS, freqs), rel=2e-3)
    assert figure(done.stdout, "f_mhz_6") == pytest.approx(freqs[6] / 1e6, rel=1e-4)


def test_post_inl_with_a_point_missing_fails(tmp_path):
    fake_run(tmp_path, "inl_point", CURRENTS[:6], lambda i: 5e12 * i)
    done = run_post("post_inl.py", tmp_path)
    assert done.returncode != 0
    assert "inl_pct" not in done.stdout


def fake_supply_runs(folder, shift):
    """One folder a supply point, as benches/supply.py runs them, each with its own index."""
    works = []
    for k, vdd in enumerate(sorted(shift)):
        work = folder / f"point{k}"
        work.mkdir()
        fake_run(work, "supply_point", [vdd], lambda v: 2e6 * shift[round(v, 2)])
        log = (work / "run.log").read_text().replace(f"supply_point 0 ", f"supply_point {k} ")
        (work / "run.log").write_text(log)
        works.append(str(work))
    return works


def test_supply_figures_end_to_end(tmp_path):
    import supply
    works = fake_supply_runs(tmp_path, {1.08: 0.99, 1.2: 1.0, 1.32: 1.02})
    printed = "\n".join(supply.figures(works))
    assert figure(printed, "shift_pct") == pytest.approx(3.0, rel=1e-3)
    assert figure(printed, "f_mhz_2") == pytest.approx(2.04, rel=1e-4)


def test_supply_point_with_the_wrong_index_fails(tmp_path):
    import supply
    works = fake_supply_runs(tmp_path, {1.08: 0.99, 1.2: 1.0, 1.32: 1.02})
    works[1], works[2] = works[2], works[1]
    with pytest.raises(MeasureError):
        supply.figures(works)


def test_supply_point_with_an_ngspice_error_fails(tmp_path):
    import supply
    works = fake_supply_runs(tmp_path, {1.08: 0.99, 1.2: 1.0, 1.32: 1.02})
    with open(os.path.join(works[0], "run.log"), "a") as handle:
        handle.write("Error: no such vector v(clk)\n")
    with pytest.raises(RuntimeError):
        supply.figures(works)


def test_supply_point_whose_transient_stopped_short_fails(tmp_path):
    import supply
    works = fake_supply_runs(tmp_path, {1.08: 0.99, 1.2: 1.0, 1.32: 1.02})
    with open(os.path.join(works[2], "run.log"), "a") as handle:
        handle.write('doAnalyses: TRAN:  Timestep too small; time = 7.78e-05, timestep = 1.2e-20: '
                     'trouble with node "iin"\ntran simulation(s) aborted\n')
    with pytest.raises(RuntimeError, match="Timestep too small"):
        supply.figures(works)


def test_deck_body_without_its_single_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include a.spice\nlet k = 0\nlet k = 0\n")
    with pytest.raises(RuntimeError, match="no single 'let k = 0' line"):
        cmddeck.deck_body(str(deck), ["let k = 0"])
    deck.write_text("title\n.include a.spice\nlet k = 0\n")
    assert cmddeck.deck_body(str(deck), ["let k = 0"]) == ["let k = 0"]


def test_supply_deck_narrows_to_one_point():
    import supply
    body = cmddeck.deck_body(supply.DECK, [supply.FIRST, supply.LOOP])
    narrowed = supply.point_body(body, 2)
    assert "let k = 2" in narrowed and "while k < 3" in narrowed
    assert not any(line.lower().startswith(".include") for line in narrowed)


def test_mismatch_nominal_header_drops_only_the_mismatch_sections():
    import mismatch
    header = (".lib /k/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/cornerCAP.lib cap_wcs_mismatch\n"
              ".option seed=3\n* a comment about _mismatch\n")
    nominal = mismatch.nominal_of(header)
    assert ".lib /k/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /k/cornerCAP.lib cap_wcs\n" in nominal
    assert "* a comment about _mismatch" in nominal


def test_mismatch_nominal_key_ignores_only_the_seed_and_comments(tmp_path, monkeypatch):
    import mismatch
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a 1 2\n.ends\n")
    one = ("* slow sample 1\n.lib /k/cornerMOSlv.lib mos_ss\n"
           ".option seed=1 reltol=1e-4\n.temp 0\n")
    two = one.replace("sample 1", "sample 2").replace("seed=1", "seed=2")
    hot = two.replace(".temp 0", ".temp 70")
    key = mismatch.nominal_key(one, str(netlist))
    assert mismatch.nominal_key(two, str(netlist)) == key
    assert mismatch.nominal_key(hot, str(netlist)) != key
    netlist.write_text(".subckt a 1 3\n.ends\n")
    assert mismatch.nominal_key(one, str(netlist)) != key
