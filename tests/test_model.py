import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import hemtrip_model as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CODES = np.arange(1, 32)


def ideal(**changes):
    """Blocks exactly as drawn: every ratio ideal, no leakage, no offset."""
    domain = model.THRESHOLD_STEP * CODES
    values = dict(
        iref=500e-9,
        calibration_source_error=0.0,
        calibration_leak=0.0,
        unit_gain=1.0,
        trim_weights=tuple(float(1 << bit) for bit in range(6)),
        code_weights=tuple(float(1 << bit) for bit in range(5)),
        dac_calibration_shift=0.0,
        dac_conductance=0.0,
        domain=domain,
        sense=domain.copy(),
        copy=domain / 32,
        copy_conductance=np.zeros(31),
        comparator_reference=0.6,
        comparator_rising=0.6,
        comparator_falling=0.6,
    )
    values.update(changes)
    return model.Parameters(**values)


# Model

def test_ideal_blocks_trim_to_31_and_sit_one_step_low():
    parameters = ideal()
    assert model.calibrate(parameters) == 31
    errors = model.code_errors(parameters)
    assert list(errors) == list(range(4, 32))
    for error in errors.values():
        assert error == pytest.approx(-100 / 128, abs=1e-6)


def test_calibration_source_high_raises_trim_and_threshold():
    parameters = ideal(calibration_source_error=0.02)
    # 0.75 + t/128 < 1.02 gives t = 34
    assert model.calibrate(parameters) == 34
    assert model.trip_current(8, 34, parameters) == pytest.approx(32e-6 * (0.75 + 34 / 128), rel=1e-9)
    assert model.signed_worst(model.code_errors(parameters).values()) == pytest.approx(1.5625, abs=1e-6)


def test_calibration_source_low_lowers_trim():
    assert model.calibrate(ideal(calibration_source_error=-0.02)) == 29


def test_mirror_error_cancels_at_code_8_and_shows_at_code_4():
    # copy 2 % high at code 4 and below, ideal from code 8 up
    domain = model.THRESHOLD_STEP * CODES
    copy = domain / 32 * np.where(CODES <= 4, 1.02, 1.0)
    parameters = ideal(copy=copy)
    assert model.mirror_error(16e-6, parameters) == pytest.approx(1 / 1.02 - 1, rel=1e-9)
    errors = model.code_errors(parameters)
    assert errors[8] == pytest.approx(-100 / 128, abs=1e-6)
    # copy high, so the trip comes at a lower domain current
    assert errors[4] == pytest.approx(100 * ((1 - 1 / 128) / 1.02 - 1), abs=1e-6)


def test_sensing_leak_adds_to_domain_current():
    domain = model.THRESHOLD_STEP * CODES
    parameters = ideal(sense=domain + 40e-9, copy=(domain + 40e-9) / 32)
    assert model.sense_current(16e-6, parameters) == pytest.approx(16e-6 + 40e-9, rel=1e-12)
    trim = model.calibrate(parameters)
    assert trim == 31
    expected = 4 * 4e-6 * (1 - 1 / 128) - 40e-9
    assert model.trip_current(4, trim, parameters) == pytest.approx(expected, rel=1e-9)


def test_calibration_leak_and_dac_shift_move_the_search():
    # 1 % more current in calibration, or a 1 % weaker DAC there, both raise the trim to 33
    assert model.calibrate(ideal(calibration_leak=0.32e-6)) == 33
    assert model.calibrate(ideal(dac_calibration_shift=-0.01)) == 33
    assert model.calibrate(ideal(dac_calibration_shift=0.01)) == 30


def test_code_weight_error_shows_at_its_codes_only():
    parameters = ideal(code_weights=(1.0, 2.0, 4.0, 8.0, 15.0))
    errors = model.code_errors(parameters)
    assert errors[15] == pytest.approx(-100 / 128, abs=1e-6)
    assert errors[16] == pytest.approx(100 * (15 / 16 * (1 - 1 / 128) - 1), abs=1e-6)
    assert model.signed_worst(errors.values()) == pytest.approx(errors[16])


def test_trim_scale_follows_measured_weights():
    parameters = ideal(trim_weights=(1.0, 2.0, 4.0, 8.0, 16.0, 30.0))
    assert model.trim_scale(32, parameters) == pytest.approx(0.75 + 30 / 128)
    assert model.trim_scale(33, parameters) == pytest.approx(0.75 + 31 / 128)
    assert model.unit_current(0, parameters) == pytest.approx(125e-9 * 0.75)


def test_comparator_hysteresis_by_last_state():
    assert model.comparator_high(1.0e-6, 0.99e-6, 2e-9, 4e-9, was_high=False)
    assert not model.comparator_high(1.0e-6, 0.9961e-6, 2e-9, 4e-9, was_high=False)
    assert model.comparator_high(1.0e-6, 0.9995e-6, 2e-9, 4e-9, was_high=True)
    assert not model.comparator_high(1.0e-6, 1.0001e-6, 2e-9, 4e-9, was_high=True)


def test_comparator_offset_and_hysteresis_from_trip_voltages():
    # X trips 10 mV below the reference on average, 4 mV apart
    parameters = ideal(copy_conductance=np.full(31, 5e-9), dac_conductance=0.1e-9,
                       comparator_reference=0.60, comparator_rising=0.592, comparator_falling=0.588)
    conductance = 5e-9 + 0.1e-9 * 8
    assert model.x_conductance(8, parameters) == pytest.approx(conductance)
    assert model.comparator_offset(8, parameters) == pytest.approx(conductance * 0.010)
    assert model.comparator_hysteresis(8, parameters) == pytest.approx(conductance * 0.004)
    # the trip needs the copy above the threshold by offset plus half the hysteresis
    trip = model.trip_current(8, 32, parameters)
    threshold = model.threshold_current(8, 32, parameters)
    assert trip / 32 - threshold == pytest.approx(conductance * 0.012, rel=1e-6)


def test_trip_outside_window_fails():
    parameters = ideal(copy=model.THRESHOLD_STEP * CODES / 32 * 3)
    with pytest.raises(ValueError, match="outside"):
        model.trip_current(8, 31, parameters)


@pytest.mark.parametrize("values, worst", [((-5.0, 3.0), -5.0), ((3.0, -5.0), -5.0),
                                           ((5.0, -3.0), 5.0), ((-3.0, 5.0), 5.0)])
def test_signed_worst_both_orders(values, worst):
    assert model.signed_worst(values) == worst


def test_signed_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        model.signed_worst([])


# Blocks deck's log

def block_log(leak=5e-9, mirror=0.01, unit_gain=1.02, code1=1.01, source=-0.01, shift=0.001):
    """A log as the blocks deck prints it, from known parameters."""
    iref = 500e-9
    lines = ["Circuit: * model blocks", "point reference", "reference_now = 6.0e-01", "supply_now = 1.2e+00",
             "fall_time = 1.0e-05", "point comparator", "x_rising = 6.03e-01", "x_falling = 5.99e-01"]
    for code in bench.DOMAIN_CODES:
        for held in (0.6, 0.62):
            domain = 4e-6 * code
            sense = domain + leak
            copy = sense / (32 * (1 + mirror)) + 5e-9 * (held - 0.6)
            lines += ["point domain", f"x_held = {held}", f"domain = {domain:.10e}", f"switch = {sense - 1e-12:.10e}",
                      "calsrc = 1.0e-12", f"copy = {copy:.10e}", f"iref = {iref}", "sense_voltage = 2.2e-01"]

    def dac(code, trim):
        weight = code1 if code == 1 else code
        return iref / 4 * unit_gain * (0.75 + trim / 128) * weight

    for index, (code, trim) in enumerate(bench.SETTINGS):
        last = index == len(bench.SETTINGS) - 1
        current = dac(code, trim) - (31.01 * 0.1e-9 * 0.02 if last else 0)
        lines += ["point setting", f"setting_now = {index}.0", f"x_held = {0.62 if last else 0.6}",
                  f"dac = {current:.12e}", f"iref = {iref}"]
    lines += ["point calibration", "switch = -1.0e-09", f"calsrc = {64 * iref * (1 + source):.10e}",
              f"dac = {dac(8, 32) * (1 + shift):.12e}", "copy = 1.0e-06", f"iref = {iref}", "sense_voltage = 2.2e-01"]
    return "\n".join(lines) + "\n"


def test_parameters_known_answers():
    parameters = bench.parameters(bench.points(block_log()))
    assert parameters.iref == pytest.approx(500e-9)
    assert parameters.unit_gain == pytest.approx(1.02, rel=1e-9)
    assert parameters.trim_weights == pytest.approx([1, 2, 4, 8, 16, 32], rel=1e-7)
    assert parameters.code_weights == pytest.approx([1.01, 2, 4, 8, 16], rel=1e-9)
    assert parameters.calibration_source_error == pytest.approx(-0.01, abs=1e-9)
    assert parameters.calibration_leak == pytest.approx(-1e-9)
    assert parameters.dac_calibration_shift == pytest.approx(0.001, abs=1e-9)
    assert parameters.dac_conductance == pytest.approx(0.1e-9, rel=1e-3)
    assert parameters.copy_conductance == pytest.approx(np.full(len(bench.DOMAIN_CODES), 5e-9), rel=1e-3)
    assert model.mirror_errors(parameters) == pytest.approx(np.full(len(bench.DOMAIN_CODES), 0.01), abs=1e-9)
    assert parameters.sense - parameters.domain == pytest.approx(np.full(len(bench.DOMAIN_CODES), 5e-9), abs=1e-14)
    trips = (parameters.comparator_reference, parameters.comparator_rising, parameters.comparator_falling)
    assert trips == (0.6, 0.603, 0.599)


def test_parameters_reverse_signs():
    parameters = bench.parameters(bench.points(block_log(leak=-5e-9, mirror=-0.01, unit_gain=0.98, source=0.01,
                                                         shift=-0.001)))
    assert parameters.unit_gain == pytest.approx(0.98, rel=1e-9)
    assert parameters.calibration_source_error == pytest.approx(0.01, abs=1e-9)
    assert parameters.dac_calibration_shift == pytest.approx(-0.001, abs=1e-9)
    assert model.mirror_errors(parameters) == pytest.approx(np.full(len(bench.DOMAIN_CODES), -0.01), abs=1e-9)
    assert parameters.sense - parameters.domain == pytest.approx(np.full(len(bench.DOMAIN_CODES), -5e-9), abs=1e-14)


def test_parameters_missing_point_fails():
    log = block_log()
    cut = log.index("point calibration")
    with pytest.raises(ValueError, match="calibration"):
        bench.parameters(bench.points(log[:cut]))


@pytest.mark.parametrize("garbled", ["copy = nan", "copy = failed", "copy = 1.0e-06,2"])
def test_parameters_garbled_value_fails(garbled):
    log = block_log()
    start = log.index("copy = ", log.index("point domain"))
    end = log.index("\n", start)
    with pytest.raises(ValueError, match="domain"):
        bench.parameters(bench.points(log[:start] + garbled + log[end:]))


@pytest.mark.parametrize("failure", ["Error: measure fall_time failed", "doAnalyses: TRAN:  Timestep too small",
                                     "Error: no such vector x_rising"])
def test_points_failed_simulation_fails(failure):
    with pytest.raises(ValueError, match="ngspice failed"):
        bench.points(block_log() + failure + "\n")


def test_settings_out_of_order_fail():
    log = block_log().replace("setting_now = 3.0", "setting_now = 4.0")
    with pytest.raises(ValueError, match="setting 3"):
        bench.parameters(bench.points(log))


# Noise, trip and agreement

def test_noise_known_answer():
    log = "point noise\noutput_noise = 1.0e-01\ngain = 5.0e+06\ndomain = 3.2e-05\n"
    assert bench.noise_figure(bench.points(log)) == pytest.approx(20.0)


@pytest.mark.parametrize("log", ["point noise\noutput_noise = 1.0e-01\ngain = 0\ndomain = 3.2e-05\n",
                                 "point noise\noutput_noise = 1.0e-01\ndomain = 3.2e-05\n", ""])
def test_noise_without_gain_or_point_fails(log):
    with pytest.raises(ValueError):
        bench.noise_figure(bench.points(log))


def test_trip_figures_and_agreement_sign():
    log = "trim_found = 3.1000000000e+01\ntrip_ua = 3.2000000000e+01\n"
    assert bench.figure(log, "trim_found") == 31
    assert bench.figure(log, "trip_ua") == 32
    assert bench.agreement(31e-6, 32e-6) == pytest.approx(-3.125)
    assert bench.agreement(32e-6, 31e-6) == pytest.approx(100 / 31)


@pytest.mark.parametrize("log", ["trim_found = 31\n", "trip_ua = none\n",
                                 "trip_ua = 32\nerror: no trip between 0.9 and 1.1 of 32 uA\n"])
def test_trip_missing_or_failed_fails(log):
    with pytest.raises(ValueError):
        bench.figure(log, "trip_ua")


def test_bench_refuses_unknown_arguments():
    with pytest.raises(SystemExit, match="unknown arguments"):
        bench.main(["noise"])


# Decks

def test_setting_sources_follow_the_settings():
    lines = bench.setting_sources([(8, 0), (1, 63)]).split("\n")
    assert "bcode3 code3 0 v = vdd*pwl(v(setting), 0, 1, 1, 0)" in lines
    assert "bcode0 code0 0 v = vdd*pwl(v(setting), 0, 0, 1, 1)" in lines
    assert "btrim5 trim5 0 v = vdd*pwl(v(setting), 0, 0, 1, 1)" in lines
    assert len(lines) == 11


def test_deck_inlines_includes_and_drops_netlist_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(
        "* top\n.subckt core A B\nr1 A B 1\n.ends core\n.subckt top A\nxcore A 0 core\n.ends top\n")
    benches = tmp_path / "benches"
    benches.mkdir()
    template = benches / "bench.sp"
    template.write_text("* Title line\n.include ../cells/top.spice\nxtop a top\nv1 a 0 @LEVEL@\n"
                        ".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    netlist = "* cells\n.subckt core A B\nr9 A B 2\n.ends core\n"
    text = bench.deck(template, "* tt\n.temp 27", "/run/cells.spice", netlist, {"LEVEL": 0.5})
    assert text.startswith("* Title line\n* tt\n.temp 27\n.include /run/cells.spice\n")
    assert ".subckt top A" in text and "r1 A B 1" not in text
    assert "v1 a 0 0.5" in text
    assert f"{bench.ROOT}/build/x.vvp" in text
    assert text.rstrip().endswith(".end")


def test_deck_refuses_unfilled_placeholder(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\nv1 a 0 @LEVEL@\n")
    with pytest.raises(ValueError, match="@LEVEL@"):
        bench.deck(template, "", "cells.spice", "", {})


def test_inner_node_extracted_and_schematic():
    extracted = ".subckt hemtrip_core VDD\nX13 xcomparator_ref xcomparator_ref VDD VDD sg13_lv_pmos\n.ends\n"
    assert bench.inner_node(extracted, "xcore", "comparator", "ref") == "xcore.xcomparator_ref"
    assert bench.inner_node(".subckt hemtrip_comparator X\n.ends\n", "xcore", "comparator", "ref") == \
        "xcore.xcomparator.ref"


# Records

import code_sweep  # noqa: E402
import mismatch  # noqa: E402


def test_code_sweep_finds_runs_by_code(tmp_path):
    for name in ("tt_code_1.0", "tt_code_31.0", "tt_code_8.0"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text("trip_ua = 1.0\n")
    (tmp_path / "other").mkdir()
    assert sorted(code_sweep.transistor_runs(tmp_path)) == [1, 8, 31]


def test_code_sweep_rows_known_answers(tmp_path):
    (tmp_path / "tt_code_8.0").mkdir()
    (tmp_path / "tt_code_8.0" / "run.log").write_text("trim_found = 3.1e+01\ntrip_ua = 3.2400000000e+01\n")
    (tmp_path / "tt_code_4.0").mkdir()
    (tmp_path / "tt_code_4.0" / "run.log").write_text("trim_found = 31\nerror: no trip between 0.9 and 1.1\n")
    table = {row["code"]: row for row in code_sweep.rows(code_sweep.transistor_runs(tmp_path), ideal())}
    assert len(table) == 31
    row = table[8]
    assert row["transistors_error_pct"] == pytest.approx(1.25)
    assert row["model_ua"] == pytest.approx(31.75)
    assert row["model_error_pct"] == pytest.approx(-100 / 128)
    assert row["model_against_transistors_pct"] == pytest.approx(100 * (31.75 / 32.4 - 1))
    assert (row["trim_transistors"], row["trim_model"]) == (31, 31)
    assert table[4]["transistors_ua"] is None and table[4]["model_against_transistors_pct"] is None
    assert table[5]["transistors_ua"] is None and table[5]["model_ua"] == pytest.approx(19.84375)


def test_code_sweep_writes_its_maker_and_fails_on_missing_codes(tmp_path):
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "model_blocks.log").write_text(block_log())
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    output = tmp_path / "code_sweep.csv"
    assert code_sweep.main([str(sweep), str(blocks), str(output)]) == 1
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Made by make code-sweep")
    assert lines[1].startswith("code,transistors_ua,")
    assert lines[2].startswith("1,none,none,")
    assert len(lines) == 33


def test_code_sweep_without_parameters_fails(tmp_path):
    (tmp_path / "model_blocks.log").write_text(block_log().replace("point calibration", "point"))
    with pytest.raises(SystemExit, match="no model parameters"):
        code_sweep.main([str(tmp_path), str(tmp_path), str(tmp_path / "out.csv")])


def test_mismatch_groups_cover_every_parameter():
    grouped = [field for fields in mismatch.GROUPS.values() for field in fields] + list(mismatch.FIXED)
    assert sorted(grouped) == sorted(field.name for field in model.Parameters.__dataclass_fields__.values())


def test_mismatch_unflatten_round_trip():
    parameters = ideal(copy=model.THRESHOLD_STEP * CODES / 32 * 1.01)
    fields = mismatch.GROUPS["mirror"] + mismatch.GROUPS["reference"]
    vector = mismatch.flatten(parameters, fields)
    assert len(vector) == 1 + 31 * 3 + 1 + 1 + 1 + 6 + 5 + 1 + 1
    again = mismatch.unflatten(vector, ideal(), fields)
    assert np.array_equal(again.copy, parameters.copy)
    assert again.trim_weights == parameters.trim_weights
    with pytest.raises(ValueError):
        mismatch.unflatten(vector[:-1], ideal(), fields)


def test_mismatch_draws_keep_the_samples_spread():
    samples = [ideal(calibration_source_error=0.01, comparator_rising=0.61),
               ideal(calibration_source_error=-0.01, comparator_rising=0.59)]
    drawn = mismatch.draws(samples, 4000, seed=3)
    source = np.array([parameters.calibration_source_error for parameters in drawn])
    rising = np.array([parameters.comparator_rising for parameters in drawn])
    # two samples 0.02 apart have a sigma of 0.02/sqrt(2)
    assert source.std() == pytest.approx(0.01 * np.sqrt(2), rel=0.05)
    assert abs(source.mean()) < 0.001
    assert rising.std() == pytest.approx(0.01 * np.sqrt(2), rel=0.05)
    # groups are drawn apart, so the two are uncorrelated
    assert abs(np.corrcoef(source, rising)[0, 1]) < 0.1
    again = mismatch.draws(samples, 4000, seed=3)
    assert [parameters.calibration_source_error for parameters in again] == list(source)


def test_mismatch_needs_two_samples_of_one_sweep():
    with pytest.raises(ValueError, match="two samples"):
        mismatch.draws([ideal()], 10, seed=1)
    other = ideal(domain=model.THRESHOLD_STEP * CODES * 1.01)
    with pytest.raises(ValueError, match="domain"):
        mismatch.draws([ideal(), other], 10, seed=1)


def test_mismatch_table_known_answers_both_orders():
    flat = {code: 0.0 for code in model.SWEEP_CODES}
    first, second = {**flat, 5: -5.0}, {**flat, 5: 3.0, 6: 1.0}
    for order in ([first, second], [second, first]):
        rows = {row["code"]: row for row in mismatch.table([first, None], order + [None])}
        assert rows[5]["mean_pct"] == pytest.approx(-1.0)
        assert rows[5]["sigma_pct"] == pytest.approx(np.std([-5.0, 3.0], ddof=1))
        assert (rows[5]["min_pct"], rows[5]["max_pct"]) == (-5.0, 3.0)
        assert rows[5]["outside_limit"] == 1 and rows[5]["draws"] == 2
        assert (rows["worst"]["min_pct"], rows["worst"]["max_pct"]) == (-5.0, 3.0)
        assert (rows["worst_magnitude"]["min_pct"], rows["worst_magnitude"]["mean_pct"]) == (3.0, 4.0)
        assert rows["worst_of_samples"]["draws"] == 1 and rows["worst_of_samples"]["mean_pct"] == -5.0
        assert rows["worst_of_samples"]["sigma_pct"] is None


def test_mismatch_table_without_good_draws_fails():
    with pytest.raises(ValueError):
        mismatch.table([None], [None, None])


def test_mismatch_samples_in_order(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
        (tmp_path / f"tt_sample_{number}" / "model_blocks.log").write_text("")
    assert [path.parent.name for path in mismatch.sample_logs(tmp_path)] == ["tt_sample_1", "tt_sample_2",
                                                                             "tt_sample_10"]
