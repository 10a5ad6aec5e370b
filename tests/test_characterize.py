"""Characteriser tests: output parsing, decks, checks and bookkeeping."""

import json
from pathlib import Path

import pytest

from etlay import liberty
from etlay.characterize import budget, cells, decks, kit, library, pulse, run, spice
from etlay.characterize.kit import CharacterizeError
from etlay.characterize.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNER = kit.Corner("tt", "tt", 1.2, 25)
THRESHOLDS = {name: 50.0 for name in kit.THRESHOLDS}
THRESHOLDS.update({"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                   "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
                   "slew_derate_from_library": 1.0})
TEMPLATE = kit.Template("TIMING_DELAY_7x7ds1", (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074),
                        (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3), THRESHOLDS, "POWER_7x7ds1")


def cell(ports, name="etl_case_cell", sense="positive_unate"):
    return cells.Cell(name, Path("build/extracted/%s.spice" % name), ports, ["A"], "X", "A", "DLY2", 7.2576,
                      [cells.Arc("A", sense)])


# ngspice output

def test_measures_read_values():
    text = "delay_rise          =  1.5e-10 targ= 2e-10 trig= 5e-11\ncharge_supply_second=  -3e-15 from= 0 to= 1e-9\n"
    assert spice.measures(text, ("delay_rise", "charge_supply_second")) == {
        "delay_rise": 1.5e-10, "charge_supply_second": -3e-15}


def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="delay_fall is missing"):
        spice.measures("delay_rise = 1e-10\n", ("delay_rise", "delay_fall"), "case.log")


def test_failed_measure_fails():
    with pytest.raises(SimulationError, match="delay_rise is 'failed', not a number"):
        spice.measures("delay_rise = failed\n", ("delay_rise",))


def test_empty_output_fails():
    with pytest.raises(SimulationError, match="leakage_power is missing"):
        spice.measures("", decks.LEAKAGE_NAMES)


def test_ngspice_error_exit_fails(fake_path, tmp_path):
    fake_path("echo 'leakage_power = 1e-10'\nexit 1\n")
    with pytest.raises(SimulationError, match="ngspice exited with 1"):
        spice.run(spice.Job(tmp_path / "run", "* case\n.end\n", ("leakage_power",)), "")


def test_ngspice_garbled_output_fails(fake_path, tmp_path):
    fake_path("echo 'leakage_power = 1.2.3e'\n")
    with pytest.raises(SimulationError, match="not a number"):
        spice.run(spice.Job(tmp_path / "run", "* case\n.end\n", ("leakage_power",)), "")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        spice.run(spice.Job(tmp_path / "run", "* case\n.end\n", ("leakage_power",)), "")


def test_run_writes_one_thread_start_file(fake_path, tmp_path):
    fake_path("echo 'leakage_power = 1e-10'\n")
    values, _ = spice.run(spice.Job(tmp_path / "run", "* case\n.end\n", ("leakage_power",)),
                          kit.spiceinit())
    assert values == {"leakage_power": 1e-10}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


def test_late_stop_after_the_measured_window_is_accepted():
    assert spice.late_stop("Timestep too small; time = 4.2e-09, timestep = 1e-24", 4.19)


def test_stop_inside_the_measured_window_fails():
    assert not spice.late_stop("Timestep too small; time = 4.2e-09, timestep = 1e-24", 4.21)
    assert not spice.late_stop("Timestep too small; time = 4.2e-09, timestep = 1e-24", None)
    assert not spice.late_stop("no such line", 1.0)


def test_worker_count_from_environment(monkeypatch):
    monkeypatch.setenv("ETLAY_JOBS", "3")
    assert spice.workers() == 3
    monkeypatch.setenv("ETLAY_JOBS", "many")
    with pytest.raises(CharacterizeError, match="not a positive whole number"):
        spice.workers()


# kit and corners

def test_kit_that_is_not_installed_fails():
    with pytest.raises(CharacterizeError, match="nokit is not installed"):
        kit.kit_dir("nokit")


def test_corner_labels():
    corners = kit.corners(ROOT / "signoff" / "etlay.limits.toml")
    assert corners["tt"].label() == "typ_1p20V_25C"
    assert corners["ss"].label() == "slow_1p08V_125C"
    assert kit.Corner("ff", "ff", 1.32, -40).label() == "fast_1p32V_m40C"


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        kit.corners(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(CharacterizeError, match="cannot be parsed"):
        kit.corners(path)


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacterizeError, match="lacks name, process, vdd or temp"):
        kit.corners(path)


def test_template_from_kit():
    library = liberty.read(kit.kit_liberty(CORNER))
    template = kit.template(library)
    assert template.slews == TEMPLATE.slews and template.loads == TEMPLATE.loads
    assert template.thresholds == THRESHOLDS


def test_template_without_threshold_fails():
    text = ('library (x) { lu_table_template (TIMING_DELAY_7x7ds1) { variable_1 : input_net_transition;'
            ' variable_2 : total_output_net_capacitance; index_1 ("1"); index_2 ("1"); } }')
    with pytest.raises(CharacterizeError, match="input_threshold_pct_rise"):
        kit.template(liberty.parse(text))


def test_ramp_spans_the_whole_swing():
    # 20 to 80% is 0.6 of the swing
    assert TEMPLATE.ramp(0.6, "rise") == pytest.approx(1.0)


# decks

@pytest.mark.parametrize("ports", [["A", "X", "VDD", "VSS"], ["X", "A", "VDD", "VSS"]])
def test_device_is_connected_by_port_name(ports):
    text = decks.grid(cell(ports), cell(ports).arcs[0], CORNER, TEMPLATE, "models.lib", 0.0966, 0.0234, 2.0, 0.005)
    lines = text.splitlines()
    assert "Xdut %s etl_case_cell" % " ".join(ports) in lines
    assert any(line.startswith("Vin A 0 pwl(") for line in lines)
    assert "Cload X 0 0.0234p" in lines


def test_deck_measures_rise_then_fall_of_a_positive_arc():
    text = decks.grid(cell(["A", "X", "VDD", "VSS"]), cells.Arc("A", "positive_unate"), CORNER, TEMPLATE,
                      "models.lib", 0.0966, 0.0234, 2.0, 0.005)
    assert "meas tran delay_rise trig v(A) val=0.6 rise=1 targ v(X) val=0.6 rise=1" in text
    assert "meas tran transition_fall trig v(X) val=0.96 fall=1 targ v(X) val=0.24 fall=1" in text


def test_deck_measures_a_negative_arc_the_other_way():
    text = decks.grid(cell(["A", "X", "VDD", "VSS"]), cells.Arc("A", "negative_unate"), CORNER, TEMPLATE,
                      "models.lib", 0.0966, 0.0234, 2.0, 0.005)
    assert "meas tran delay_fall trig v(A) val=0.6 rise=1 targ v(X) val=0.6 fall=1" in text


def test_table_deck_lets_the_error_set_the_step():
    text = decks.grid(cell(["A", "X", "VDD", "VSS"]), cells.Arc("A", "positive_unate"), CORNER, TEMPLATE,
                      "models.lib", 0.0186, 0.001, 2.0, decks.COARSE_STEP_NS, decks.TOLERANCES)
    assert ".option reltol=1e-4 chgtol=1e-16 trtol=1" in text
    assert [line for line in text.splitlines() if line.startswith("tran ")] == ["tran 0.00105n 4.15n 0 0.05n"]


def test_fine_deck_keeps_the_default_tolerances():
    text = decks.grid(cell(["A", "X", "VDD", "VSS"]), cells.Arc("A", "positive_unate"), CORNER, TEMPLATE,
                      "models.lib", 0.0186, 0.001, 2.0, decks.FINE_STEP_NS)
    assert ".option" not in text
    assert [line for line in text.splitlines() if line.startswith("tran ")] == ["tran 0.0005n 4.052n 0 0.001n"]


def test_step_follows_ramp_and_load():
    assert decks.step(0.05, 0.3) == pytest.approx(0.005)
    assert decks.step(4.0, 0.001) == pytest.approx(0.0021)
    assert decks.step(0.001, 0.3) == pytest.approx(0.001)


def test_settle_needs_both_rails():
    arc = cells.Arc("A", "positive_unate")
    assert decks.settled({"settled_first": 1.19, "settled_second": 0.01}, arc, 1.2)
    assert not decks.settled({"settled_first": 1.17, "settled_second": 0.01}, arc, 1.2)
    assert not decks.settled({"settled_first": 1.19, "settled_second": 0.03}, arc, 1.2)
    negative = cells.Arc("A", "negative_unate")
    assert decks.settled({"settled_first": 0.01, "settled_second": 1.19}, negative, 1.2)


def test_leakage_deck_counts_every_high_source():
    text = decks.leakage(cell(["A", "X", "VDD", "VSS"]), CORNER, "models.lib", {"A": 1})
    assert "let leakage_power = -(vdd#branch * 1.2 + vlevel_a#branch * 1.2)" in text


def test_states_cover_every_input():
    two = cells.Cell("c", Path("c.spice"), ["A", "T", "X", "VDD", "VSS"], ["A", "T"], "X", "A", "", 1.0, [])
    assert [when for _, when in decks.states(two)] == ["!A&!T", "!A&T", "A&!T", "A&T"]


# checks and figures

FINE = {"delay_rise": 2.000e-10, "delay_fall": 4.000e-10, "transition_rise": 3.000e-11, "transition_fall": 5.000e-11}


def test_step_check_within_one_percent_passes():
    assert run.agree(dict(FINE, delay_rise=2.018e-10), FINE) == []
    assert run.agree(dict(FINE, delay_fall=3.964e-10), FINE) == []


@pytest.mark.parametrize("value", [2.022e-10, 1.978e-10])
def test_step_check_just_past_one_percent_fails(value):
    faults = run.agree(dict(FINE, delay_rise=value), FINE)
    assert len(faults) == 1 and "delay_rise" in faults[0] and "0.2 ns at the 1 ps step" in faults[0]


def test_step_check_within_one_picosecond_passes():
    # 1% of a 30 ps edge is 0.3 ps, so the 1 ps floor decides
    assert run.agree(dict(FINE, transition_rise=3.09e-11, transition_fall=4.91e-11), FINE) == []


@pytest.mark.parametrize("value", [3.11e-11, 2.89e-11])
def test_step_check_just_past_one_picosecond_fails(value):
    faults = run.agree(dict(FINE, transition_rise=value), FINE)
    assert len(faults) == 1 and "transition_rise" in faults[0]


@pytest.mark.parametrize("side", ["table", "fine"])
def test_step_check_with_a_missing_figure_fails(side):
    partial = {name: value for name, value in FINE.items() if name != "transition_fall"}
    table, fine = (partial, FINE) if side == "table" else (FINE, partial)
    faults = run.agree(table, fine)
    assert faults == ["transition_fall is missing from the %s run" % side]


def test_step_check_rerun_that_prints_no_figure_fails(fake_path, tmp_path):
    fake_path("echo 'delay_rise = 2e-10'\necho 'delay_fall = failed'\n")
    with pytest.raises(SimulationError, match="delay_fall is 'failed', not a number"):
        spice.run(spice.Job(tmp_path / "fine", "* deck\n", run.CHECKED), "")


def test_capacitance_range_in_both_orders():
    first = run.capacitance_summary([1.0, 3.0], [2.0, 4.0])
    second = run.capacitance_summary([3.0, 1.0], [4.0, 2.0])
    for summary in (first, second):
        assert summary["rise_capacitance_range"] == [1.0, 3.0]
        assert summary["fall_capacitance_range"] == [2.0, 4.0]
        assert summary["capacitance"] == pytest.approx(2.5)


def test_capacitance_of_wrong_sign_fails():
    with pytest.raises(CharacterizeError, match="wrong sign"):
        run.capacitance_summary([1.0, -0.1], [1.0])


def test_capacitance_without_charge_fails():
    with pytest.raises(CharacterizeError, match="no input charge"):
        run.capacitance_summary([], [1.0])


def raw(charge_first, charge_second):
    values = dict(FINE)
    values.update({"charge_supply_first": charge_first, "charge_supply_second": charge_second,
                   "charge_input_first": -2.4e-15, "charge_input_second": 2.4e-15})
    return values


def test_energy_takes_the_load_off_the_rising_output_edge():
    # The supply gives 120 fC (144 fJ) on the rise, of which 0.01 pF at 1.2 V takes 14.4 fJ.
    entry = run._point(raw(-120e-15, -5e-15), cells.Arc("A", "positive_unate"), CORNER, 0.1, 0.01, 2.0,
                       lambda state: 0.0)
    assert entry["rise_power"] == pytest.approx(0.1296, abs=1e-9)
    assert entry["fall_power"] == pytest.approx(0.006, abs=1e-9)
    assert entry["rise_capacitance"] == pytest.approx(0.002)
    assert entry["fall_capacitance"] == pytest.approx(0.002)


def test_energy_of_a_negative_arc_charges_the_load_on_the_second_edge():
    entry = run._point(raw(-5e-15, -120e-15), cells.Arc("A", "negative_unate"), CORNER, 0.1, 0.01, 2.0,
                       lambda state: 0.0)
    assert entry["rise_power"] == pytest.approx(0.1296, abs=1e-9)
    assert entry["fall_power"] == pytest.approx(0.006, abs=1e-9)


def test_energy_takes_off_leakage_over_the_window():
    # 1 uW over 2 ns is 2 fJ
    entry = run._point(raw(-5e-15, -5e-15), cells.Arc("A", "negative_unate"), CORNER, 0.1, 0.001, 2.0,
                       lambda state: 1e-6)
    assert entry["fall_power"] == pytest.approx(0.004, abs=1e-9)


# pulse limits

def test_pulse_bracket_narrows_to_the_first_pass():
    assert pulse.narrow((0.0, 1.0), [0.2, 0.4, 0.6, 0.8], [False, False, True, True]) == (0.4, 0.6)
    assert pulse.narrow((0.0, 1.0), [0.8, 0.6, 0.4, 0.2], [True, True, False, False]) == (0.4, 0.6)


def test_pulse_that_fails_after_a_narrower_pass_fails():
    with pytest.raises(CharacterizeError, match="fails after a narrower one passed"):
        pulse.narrow((0.0, 1.0), [0.2, 0.4, 0.6], [True, False, True])


def pulse_runs(reject_ns, error_ns, calls):
    """A stand-in for the pulse runs: both output pulses whole above error_ns, runts above reject_ns."""
    def run_all(jobs, spiceinit, count=None, kit_name=None):
        calls.append(len(jobs))
        outcomes = []
        for job in jobs:
            width = float(job.deck.split(" pulse of ")[1].split(" ns")[0])
            swing = 1.2 if width > error_ns else (0.7 if width > reject_ns else 0.3)
            outcomes.append(({"first_max": swing, "first_min": 0.0, "second_max": 1.2, "second_min": 1.2 - swing}, 0.1))
        return outcomes
    return run_all


@pytest.mark.parametrize("limits", [((0.3, 0.4), (0.2, 0.5)), ((0.2, 0.5), (0.3, 0.4))])
def test_pulse_bisection_finds_each_side_state_limit(limits, monkeypatch, tmp_path):
    calls = []
    thresholds = {"S0_0": limits[0], "S0_1": limits[1]}

    def run_all(jobs, spiceinit, count=None, kit_name=None):
        outcomes = []
        for job in jobs:
            label = "S0_0" if "S00" in str(job.folder) else "S0_1"
            outcomes += pulse_runs(*thresholds[label], calls)([job], spiceinit)
        return outcomes

    monkeypatch.setattr(spice, "run_all", run_all)
    mux = cells.Cell("etl_case_cell", Path("c.spice"), ["A", "S0", "X", "VDD", "VSS"], ["A", "S0"], "X", "A", "", 1.0,
                     [cells.Arc("A", "positive_unate", "!S0", {"S0": 0}), cells.Arc("A", "positive_unate", "S0", {"S0": 1})])
    arcs = [arc.variants()[0] for arc in mux.arcs]
    widest = [1.0, 1.0]
    found, runs, _ = pulse.limits(mux, arcs, CORNER, TEMPLATE, "models.lib", "", [tmp_path / "S00", tmp_path / "S01"],
                                  "ihp-sg13g2", 1, widest)
    resolution = (1.0 - TEMPLATE.ramp(TEMPLATE.slews[0], "rise")) / 2 ** pulse.ROUNDS
    for item, (reject, error) in zip(found, limits):
        assert reject - resolution < item["reject_ns"] <= reject
        assert error < item["error_ns"] <= error + resolution
    # two ends, then one or two runs a side state in each round, one while both brackets are equal
    assert 4 + pulse.ROUNDS * 2 < runs < 4 + pulse.ROUNDS * 4
    assert sum(calls) == runs


def polarity_runs(high, low):
    """A stand-in whose high and low pulses each cross the middle above their first figure and pass
    whole above their second."""
    def swing(width, limits):
        return 1.2 if width > limits[1] else (0.7 if width > limits[0] else 0.3)

    def run_all(jobs, spiceinit, count=None, kit_name=None):
        outcomes = []
        for job in jobs:
            width = float(job.deck.split(" pulse of ")[1].split(" ns")[0])
            outcomes.append(({"first_max": swing(width, high), "first_min": 0.0, "second_max": 1.2,
                              "second_min": 1.2 - swing(width, low)}, 0.1))
        return outcomes
    return run_all


@pytest.mark.parametrize("high,low", [((0.3, 0.4), (0.2, 0.5)), ((0.2, 0.5), (0.3, 0.4))])
def test_pulse_limits_take_the_sooner_polarity_to_reject_and_the_later_to_pass_whole(high, low, monkeypatch,
                                                                                     tmp_path):
    monkeypatch.setattr(spice, "run_all", polarity_runs(high, low))
    one = cell(["A", "X", "VDD", "VSS"])
    found, _, _ = pulse.limits(one, one.arcs, CORNER, TEMPLATE, "models.lib", "", [tmp_path], "ihp-sg13g2", 1, [1.0])
    resolution = (1.0 - TEMPLATE.ramp(TEMPLATE.slews[0], "rise")) / 2 ** pulse.ROUNDS
    assert 0.2 - resolution < found[0]["reject_ns"] <= 0.2
    assert 0.5 < found[0]["error_ns"] <= 0.5 + resolution


def test_pulse_brackets_that_stay_equal_share_one_run(monkeypatch, tmp_path):
    # The criteria split at the first run above 0.3 ns and below 0.30001 ns, which bisection of
    # [0.031, 1] reaches only in its last round.
    calls = []
    monkeypatch.setattr(spice, "run_all", pulse_runs(0.3, 0.30001, calls))
    one = cell(["A", "X", "VDD", "VSS"])
    found, runs, _ = pulse.limits(one, one.arcs, CORNER, TEMPLATE, "models.lib", "", [tmp_path], "ihp-sg13g2", 1, [1.0])
    assert runs == 2 + pulse.ROUNDS
    assert found[0]["reject_ns"] <= 0.3 and 0.30001 < found[0]["error_ns"]


def test_pulse_bracket_that_does_not_decide_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_all", pulse_runs(0.3, 2.0, []))
    one = cell(["A", "X", "VDD", "VSS"])
    with pytest.raises(CharacterizeError, match="the error limit of the pulse is not between"):
        pulse.limits(one, one.arcs, CORNER, TEMPLATE, "models.lib", "", [tmp_path], "ihp-sg13g2", 1, [1.0])


def test_pulse_deck_lets_the_error_set_the_step():
    text, _ = pulse.deck(cell(["A", "X", "VDD", "VSS"]), cells.Arc("A", "positive_unate"), CORNER, TEMPLATE,
                         "models.lib", 0.2, 0.0234)
    assert ".option %s" % decks.TOLERANCES in text
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("tran ")] == ["0.05n"]


def test_pulse_deck_drives_each_polarity_into_its_own_copy_from_rest():
    mux = cells.Cell("etl_case_cell", Path("c.spice"), ["A", "S0", "X", "VDD", "VSS"], ["A", "S0"], "X", "A", "", 1.0,
                     [cells.Arc("A", "positive_unate", "S0", {"S0": 1})])
    text, end = pulse.deck(mux, mux.arcs[0], CORNER, TEMPLATE, "models.lib", 0.2, 0.0234)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("X")] == ["Xdut_high A_high S0 X_high VDD VSS etl_case_cell",
                                                                "Xdut_low A_low S0 X_low VDD VSS etl_case_cell"]
    assert "Vside_S0 S0 0 1.2" in lines
    sources = {line.split()[1]: line.split("pwl(")[1].rstrip(")").split() for line in lines if line.startswith("Vin_")}
    # each input rests at its own level from the start and returns to it after the pulse
    assert sources["A_high"][:2] == ["0n", "0"] and sources["A_high"][-1] == "0"
    assert sources["A_low"][:2] == ["0n", "1.2"] and sources["A_low"][-1] == "1.2"
    assert sorted(line.split()[1] for line in lines if line.startswith("Cload_")) == ["X_high", "X_low"]
    measured = {line.split()[2]: line.split()[4] for line in lines if line.startswith("meas tran")}
    assert measured == {"first_max": "v(X_high)", "first_min": "v(X_high)", "second_max": "v(X_low)",
                        "second_min": "v(X_low)"}


def test_pulse_reject_needs_either_polarity_and_error_both():
    whole = {"first_max": 1.15, "first_min": 0.0, "second_max": 1.2, "second_min": 0.05}
    assert pulse.reached(whole, "positive_unate", 1.2) == {"reject": True, "error": True}
    runt_low = dict(whole, second_min=0.5)
    assert pulse.reached(runt_low, "positive_unate", 1.2) == {"reject": True, "error": False}
    runt_high = dict(whole, first_max=0.7)
    assert pulse.reached(runt_high, "positive_unate", 1.2) == {"reject": True, "error": False}
    # one polarity lost and the other crossing the middle, in both orders
    assert pulse.reached(dict(whole, first_max=0.5), "positive_unate", 1.2) == {"reject": True, "error": False}
    assert pulse.reached(dict(whole, second_min=0.7), "positive_unate", 1.2) == {"reject": True, "error": False}
    # just under and just over the middle on both pulses
    both_lost = dict(whole, first_max=0.59, second_min=0.61)
    assert pulse.reached(both_lost, "positive_unate", 1.2) == {"reject": False, "error": False}
    assert pulse.reached(dict(both_lost, first_max=0.61), "positive_unate", 1.2)["reject"] is True
    assert pulse.reached(dict(both_lost, second_min=0.59), "positive_unate", 1.2)["reject"] is True


def test_pulse_criteria_of_a_negative_arc_read_the_inverted_pulses():
    # a negative arc answers the high input pulse with a low output pulse
    whole = {"first_max": 1.2, "first_min": 0.05, "second_max": 1.15, "second_min": 0.0}
    assert pulse.reached(whole, "negative_unate", 1.2) == {"reject": True, "error": True}
    lost = dict(whole, first_min=1.2, second_max=0.0)
    assert pulse.reached(lost, "negative_unate", 1.2) == {"reject": False, "error": False}
    assert pulse.reached(dict(lost, second_max=1.0), "negative_unate", 1.2) == {"reject": True, "error": False}


# cell descriptions

def test_unknown_cell_fails():
    with pytest.raises(CharacterizeError, match="neither an Etlay cell nor a kit cell"):
        cells.describe("nokit_buf_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        cells.ports(tmp_path / "absent.spice", "etl_dly2_1")


def test_arc_without_side_level_fails():
    two = cells.Cell("c", Path("c.spice"), ["A", "T", "X", "VDD", "VSS"], ["A", "T"], "X", "A", "", 1.0,
                     [cells.Arc("A", "positive_unate")])
    with pytest.raises(CharacterizeError, match="without a level"):
        cells._check(two)


# budget

def test_budget_sums_the_ledger(tmp_path, capsys):
    (tmp_path / "ledger.tsv").write_text("tt\tetl_case_cell\t10\t2.50\nss\tetl_case_cell\t10\t1.50\n")
    assert budget.main(["--results", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split() == ["all", "20", "4.0"]


def test_budget_without_ledger_says_nothing_ran(tmp_path, capsys):
    assert budget.main(["--results", str(tmp_path)]) == 0
    assert "no cell was characterised" in capsys.readouterr().out


def test_budget_with_garbled_ledger_fails(tmp_path):
    (tmp_path / "ledger.tsv").write_text("tt\tetl_case_cell\tmany\t2.5\n")
    assert budget.main(["--results", str(tmp_path)]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="does not exist"):
        cells.layout_area(tmp_path / "absent.gds", "etl_dly2_1")


# free side inputs, test-mode levels and inputs with no arc

def test_free_side_input_gives_one_variant_a_level():
    arc = cells.Arc("A", "positive_unate", "!T", {"T": 0, "D": [0, 1]})
    variants = arc.variants()
    assert [variant.side for variant in variants] == [{"T": 0, "D": 0}, {"T": 0, "D": 1}]
    assert [variant.label() for variant in variants] == ["D0_T0", "D1_T0"]
    assert all(variant.key() == "A_nT" for variant in variants)


def test_fixed_side_inputs_give_one_variant():
    assert [variant.side for variant in cells.Arc("A", "positive_unate", "", {}).variants()] == [{}]


def mode_cell(side, normal=None):
    return cells.Cell("etl_case", Path("case.spice"), ["A", "T", "D", "X", "VDD", "VSS"], ["A", "T", "D"], "X",
                      "A", "DLY2", 14.5, [cells.Arc("A", "positive_unate", "!T", side)], normal or {})


@pytest.mark.parametrize("side", [{"T": 0, "D": [0, 2]}, {"T": 0, "D": []}, {"T": 2, "D": 0}, {"T": 0}])
def test_bad_side_level_fails(side):
    with pytest.raises(CharacterizeError, match="side input|without a level"):
        cells._check(mode_cell(side))


def test_bad_normal_level_fails():
    with pytest.raises(CharacterizeError, match="normal mode"):
        cells._check(mode_cell({"T": 0, "D": [0, 1]}, {"T": 2}))


def test_inputs_with_no_arc():
    assert mode_cell({"T": 0, "D": 0}).quiet() == ["T", "D"]


def test_settled_against_the_state_levels():
    arc = cells.Arc("A", "positive_unate")
    values = {"settled_first": 1.14, "settled_second": 0.01}
    assert not decks.settled(values, arc, 1.2)
    assert decks.settled(values, arc, 1.2, (1.137, 0.0))
    assert not decks.settled(values, arc, 1.2, (1.17, 0.0))


def entry(rise, fall, mark):
    return {"cell_rise": rise, "rise_transition": mark, "rise_power": mark,
            "cell_fall": fall, "fall_transition": mark, "fall_power": mark}


def entry(rise, fall, slew, energy):
    return {"cell_rise": rise, "rise_transition": slew, "rise_power": energy,
            "cell_fall": fall, "fall_transition": slew, "fall_power": energy}


@pytest.mark.parametrize("first,second", [((0.2, 0.1, 0.05, 3.0), (0.1, 0.3, 0.09, 1.0)),
                                          ((0.1, 0.3, 0.09, 1.0), (0.2, 0.1, 0.05, 3.0))])
def test_each_table_takes_its_worst_side_state_in_either_order(first, second):
    # the state with the slower rise has the faster rise slew and the larger energy
    tables, slowest = run.slowest_tables({("D0", 0, 0): entry(*first), ("D1", 0, 0): entry(*second)}, 1, 1)
    assert tables["cell_rise"] == [[0.2]] and tables["cell_fall"] == [[0.3]]
    assert tables["rise_transition"] == [[0.09]] and tables["fall_transition"] == [[0.09]]
    assert tables["rise_power"] == [[3.0]] and tables["fall_power"] == [[3.0]]
    rise_from = "D0" if first[0] > second[0] else "D1"
    assert slowest["rise"] == {rise_from: 1}
    assert sum(slowest["fall"].values()) == 1


def leakage_result(states):
    return {"cell": "etl_case", "normal": {"T": 0},
            "leakage": [{"state": state, "when": when, "power_pw": power, "input_ua": currents}
                        for state, when, power, currents in states]}


def test_normal_leakage_leaves_test_mode_out():
    result = leakage_result([({"A": 0, "T": 0}, "!A&!T", 100.0, {"T": 0.0}),
                             ({"A": 1, "T": 0}, "A&!T", 140.0, {"T": 0.0}),
                             ({"A": 0, "T": 1}, "!A&T", 4e7, {"T": 0.0})])
    assert library.normal_leakage(result) == pytest.approx(120.0)


def test_test_mode_state_in_the_mean_is_seen():
    # a stand-in test-mode cell whose only normal state fights: the mean must be that state alone
    result = leakage_result([({"A": 0, "T": 1}, "!A&T", 4e7, {}), ({"A": 1, "T": 0}, "A&!T", 100.0, {})])
    assert library.normal_leakage(result) == pytest.approx(100.0)


def test_stand_in_test_mode_netlist_keeps_t_high_out_of_the_mean(tmp_path):
    path = ROOT / "tests" / "cases" / "testmode_standin.sp"
    cell = cells.Cell("etl_standin", path, cells.ports(path, "etl_standin"), ["A", "T"], "X", "A", "DLY2", 1.0,
                      [cells.Arc("A", "positive_unate", when="!T", side={"T": 0})], normal={"T": 0})
    corner = kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]
    leakage, runs, _ = run.leakage_states(cell, corner, kit.models(), kit.spiceinit(), tmp_path, count=1)
    mean = library.normal_leakage({"cell": cell.name, "normal": cell.normal, "leakage": leakage})
    every = sum(item["power_pw"] for item in leakage) / len(leakage)
    print("characterize: stand-in mean %.1f pW in normal operation, %.4g pW over every state" % (mean, every))
    assert runs == 4

    # 1.2 V across 1 Gohm, while each T high state adds 12 uW
    assert mean == pytest.approx(1440.0, rel=1e-3)
    assert every == pytest.approx((2 * 1440.0 + 2 * 1.2e7) / 4, rel=1e-3)


def test_normal_leakage_without_a_normal_state_fails():
    result = leakage_result([({"A": 0, "T": 1}, "!A&T", 4e7, {})])
    with pytest.raises(CharacterizeError, match="no leakage state in normal operation"):
        library.normal_leakage(result)


def test_leakage_deck_prints_supply_power_and_input_currents():
    case = mode_cell({"T": 0, "D": 0})
    text = decks.leakage(case, CORNER, Path("models.lib"), {"A": 1, "T": 1, "D": 0})
    assert "let supply_power = -(vdd#branch * 1.2)" in text
    assert "let current_d = -vlevel_d#branch" in text
    assert decks.leakage_names({"A": 1, "D": 0}) == decks.LEAKAGE_NAMES + ("current_a", "current_d")


def test_pin_power_deck_walks_the_pin_with_the_others_held():
    text, half = decks.pin_power(mode_cell({"T": 0, "D": 0}), "T", {"A": 1, "D": 0}, CORNER, TEMPLATE,
                                 Path("models.lib"), 0.0186)
    assert "Vside_A A 0 1.2" in text and "Vside_D D 0 0" in text
    assert text.count("Vin T 0 pwl(") == 1
    assert half == pytest.approx(TEMPLATE.ramp(0.0186, "rise") + decks.PIN_WINDOW_NS)


def test_test_current_comment_names_the_driver():
    result = leakage_result([({"A": 0, "T": 0, "D": 0}, "!A&!T&!D", 100.0, {"D": 0.0}),
                             ({"A": 0, "T": 1, "D": 0}, "!A&T&!D", 4e7, {"D": -33.0}),
                             ({"A": 0, "T": 1, "D": 1}, "!A&T&D", 3e7, {"D": 27.0})])
    result["pins"] = {"D": {"internal_power": []}}
    assert library.test_current(result, "D") == [
        "      /* DC current in test mode at most 33 uA; at most %d cells on one %s */"
        % (library.SHARED_CELLS, library.SHARED_DRIVER)]
    assert library.test_current(result, "T") == []


def mux_netlist(tmp_path):
    path = tmp_path / "sg13g2_mux4_1.spice"
    path.write_text(".subckt sg13g2_mux4_1 A0 A1 A2 A3 S0 S1 X VDD VSS\n.ends\n")
    return path


def test_composite_mux_is_taken_from_each_data_pin_at_its_code(tmp_path):
    mux_netlist(tmp_path)
    library_case = liberty.read(kit.kit_liberty(kit.corners(ROOT / "signoff" / "etlay.limits.toml")["tt"]))
    found = cells.describe("sg13g2_mux4_1", library_case, tmp_path)
    assert [arc.related for arc in found.arcs] == ["A0", "A1", "A2", "A3"]
    assert found.arcs[1].side == {"A0": 0, "A2": 0, "A3": 0, "S0": 1, "S1": 0}
    assert found.arcs[2].side == {"A0": 0, "A1": 0, "A3": 0, "S0": 0, "S1": 1}
    assert found.quiet() == ["S0", "S1"]
    assert found.quiet_states == [{"A0": 0, "A1": 0, "A2": 0, "A3": 0}]
    assert len(found.idle) == 12
    assert ("A0", {"A1": 0, "A2": 0, "A3": 0, "S0": 1, "S1": 1}) in found.idle
    assert all(pin != "A%d" % (state["S0"] + 2 * state["S1"]) for pin, state in found.idle)


@pytest.mark.parametrize("idle", [[("A", {})], [("B", {"A": 0})]])
def test_bad_idle_walk_fails(idle):
    case = cell(["A", "X", "VDD", "VSS"])
    case.idle = idle
    if idle[0][0] == "A":
        case.inputs, case.ports = ["A", "S"], ["A", "S", "X", "VDD", "VSS"]
        case.arcs = [cells.Arc("A", "positive_unate", side={"S": 0})]
    with pytest.raises(CharacterizeError, match="walks"):
        cells._check(case)


@pytest.mark.parametrize("states,message", [([{"A": 2}], "does not set each of A"),
                                            ([{"B": 0}], "does not set each of A"),
                                            ([], "no state")])
def test_bad_quiet_states_fail(states, message):
    case = cell(["A", "X", "VDD", "VSS"])
    case.quiet_states = states
    with pytest.raises(CharacterizeError, match=message):
        cells._check(case)


STAGE_TABLE = """venv          1s   1 cores  exit 0     0.5 core-seconds
unit        110s   1 cores  exit 0   108.0 core-seconds
gds          20s   1 cores  exit 0    19.0 core-seconds
block       170s   2 cores  exit 0   300.0 core-seconds
build       120s   8 cores  exit 0   700.0 core-seconds
reference    90s   8 cores  exit 0   400.0 core-seconds
timed         4s   4 cores  exit 0     8.0 core-seconds
signoff     300s   8 cores  exit 0  1500.0 core-seconds
"""


def bench_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_budget_sets_each_stage_beside_its_budget(tmp_path, capsys):
    (tmp_path / "ledger.tsv").write_text("tt\tetl_case_cell\t10\t400.0\nss\tetl_case_cell\t10\t100.0\n")
    (tmp_path / "stages.txt").write_text(STAGE_TABLE)
    bench_log(tmp_path, "toggle", "tt", "toggle_mhz = 3600\ntoggle_core_seconds = 40.0\n")
    bench_log(tmp_path, "toggle", "ss", "toggle_core_seconds = 60.0\n")
    bench_log(tmp_path, "faults_dlyt4", "tt", "faults: error: no netlist\n")
    (tmp_path / "report.json").write_text('{"checks": {"faults": {"status": "pass", "seconds": 65.3}}}')
    assert budget.main(["--results", str(tmp_path), "--stages", str(tmp_path / "stages.txt"),
                        "--signoff", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line[:58].strip(): line[58:].split() for line in lines if len(line) > 58 and line[58:].split()}
    # the build less the characterisation, with the GDS
    assert rows["GDS and extraction"] == ["219", "150"]
    assert rows["characterisation of Etlay's cells"] == ["500", "600"]
    assert rows["reference tests of the built views"] == ["408", "450"]
    assert rows["signoff's own checks, re-simulation and planted faults"] == ["1400", "850"]
    assert rows["benches and the fault study"] == ["100", "700"]
    assert any("faults_dlyt4" in line and "none printed" in line for line in lines)
    assert any("planted faults (budget 250 of the 850 above) took 65 s of wall time" in line for line in lines)


def test_budget_without_the_faults_time_fails(tmp_path, capsys):
    (tmp_path / "stages.txt").write_text(STAGE_TABLE)
    bench_log(tmp_path, "toggle", "tt", "toggle_core_seconds = 40.0\n")
    args = ["--results", str(tmp_path), "--stages", str(tmp_path / "stages.txt"), "--signoff", str(tmp_path)]
    assert budget.main(args) == 1
    assert "report.json does not exist" in capsys.readouterr().err
    (tmp_path / "report.json").write_text('{"checks": {"spec": {"seconds": 1}}}')
    assert budget.main(args) == 1
    assert "has no time of its faults check" in capsys.readouterr().err


def test_budget_with_a_garbled_stage_line_fails(tmp_path, capsys):
    (tmp_path / "stages.txt").write_text(STAGE_TABLE.replace("  8.0 core-seconds", "  unread core-seconds"))
    bench_log(tmp_path, "toggle", "tt", "toggle_core_seconds = 40.0\n")
    assert budget.main(["--results", str(tmp_path), "--stages", str(tmp_path / "stages.txt"),
                        "--signoff", str(tmp_path)]) == 1
    assert "has no core-seconds" in capsys.readouterr().err


def test_budget_without_a_stage_or_bench_fails(tmp_path, capsys):
    (tmp_path / "stages.txt").write_text(STAGE_TABLE.replace("timed ", "timer "))
    bench_log(tmp_path, "toggle", "tt", "toggle_core_seconds = 40.0\n")
    args = ["--results", str(tmp_path), "--stages", str(tmp_path / "stages.txt"), "--signoff", str(tmp_path)]
    assert budget.main(args) == 1
    assert "no stage timed" in capsys.readouterr().err
    (tmp_path / "stages.txt").write_text(STAGE_TABLE)
    assert budget.main(args[:4] + ["--signoff", str(tmp_path / "none")]) == 1
    assert "holds no bench log" in capsys.readouterr().err
    assert budget.main(args[:2] + ["--stages", str(tmp_path / "none.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err
