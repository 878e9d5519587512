"""segment7: block runs, the model's calibration, and the four segment-7 inputs converted on transistors with it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hawsegsar.blockruns import (PERIOD, BlockRunError, characterise, read_figures, run_deck,  # noqa: E402
                                 setting_from_environment)
from hawsegsar.calibration import CalibrationError, calibrate, codes_hex, convert  # noqa: E402
from hawsegsar.measure import (SEGMENT7_INPUTS, MeasurementError, code_errors, max_abs_error,  # noqa: E402
                               parse_conversions)

COARSE = 5
RESET_RELEASE = 40e-9

CONTROLS = ("track hold_top follow reset_top centre coarse3 coarse2 coarse1 coarse0 seg2 seg1 seg0 bit3 bit2 bit1 bit0 "
            "offset8 offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 "
            "slope6 slope5 slope4 slope3 slope2 slope1 slope0").split()
BENCH_LINES = "select3 select2 select1 select0 valid done".split()

CONVERTER = """
.include "{root}/spice/hawsegsar.spice"

* supplies and references
vsup vdd_source 0 {{vdd}}
rsup vdd_source vdd 0.5
vrefp_source refp_source 0 {{1.0 + 0}}
rrefp refp_source vrefp 10
crefp vrefp 0 100p
vrefn_source refn_source 0 {{0.2 + 0}}
rrefn refn_source vrefn 10
crefn vrefn 0 100p
vcmt_source cmt_source 0 {{0.7 + 0}}
rcmt cmt_source vcmt 50
ccmt vcmt 0 100p
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 25u
rbias bias_supply ibias 2meg

* clock and reset
vclk clk_source 0 pulse(0 {{vdd}} {half:.6g} 100p 100p {high:.6g} {period:.6g})
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release_end:.6g} {{vdd}})
rreset reset_source rst_n 50

* inputs chosen by the tester's select, 9 to 12
.param lsb={{1.6/1024}}
bselect input_code 0 v = 8*(v(a_select3) > {{vdd/2}}) + 4*(v(a_select2) > {{vdd/2}}) + 2*(v(a_select1) > {{vdd/2}}) + (v(a_select0) > {{vdd/2}})
bdiff input_diff 0 v = {{lsb}}*((v(input_code) < 9.5 ? {in9} : v(input_code) < 10.5 ? {in10} : v(input_code) < 11.5 ? {in11} : {in12}) - 512)
binp inp_source 0 v = 0.6 + v(input_diff)/2
binn inn_source 0 v = 0.6 - v(input_diff)/2
rinp inp_source vinp 50
rinn inn_source vinn 50

* sequencer with the loaded codes, and the tester
abridge_in [clk rst_n decision] [d_clk d_rst_n d_decision] bridge_in
.model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
asequencer [d_clk d_rst_n d_decision] [{digital_outputs}] sequencer_cosim
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["./segment7_top.vvp"] delay=50p
abridge_idle_high [d_track d_hold_top d_follow d_reset_top] [a_track a_hold_top a_follow a_reset_top] bridge_inverted
abridge_out [{bridged}] [{analog}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p input_load=1e-15)
* track, hold_top, follow and reset_top come inverted from the wrapper, so they idle high in the operating point
.model bridge_inverted dac_bridge(out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise=100p t_fall=100p input_load=1e-15)

* control lines into the blocks
{control_lines}
cdecision decision 0 5f

xadc vinp vinn vrefp vrefn vcmt ibias clk {controls}
+ decision decision_b vdd 0 hawsegsar

.save v(a_done)
.tran 1n {stop:.6g}
.control
run
meas tran done_level find v(a_done) at={stop_read:.6g}
.endc
"""


def converter_body(stop):
    analog_controls = [f"a_{name}" for name in CONTROLS]
    digital = [f"d_{name}" for name in CONTROLS + BENCH_LINES]
    bridged = digital[4:]
    return CONVERTER.format(
        root=ROOT, half=PERIOD / 2, high=PERIOD / 2 - 100e-12, period=PERIOD, release=RESET_RELEASE,
        release_end=RESET_RELEASE + 100e-12, in9=SEGMENT7_INPUTS[9], in10=SEGMENT7_INPUTS[10], in11=SEGMENT7_INPUTS[11],
        in12=SEGMENT7_INPUTS[12], digital_outputs=" ".join(digital), bridged=" ".join(bridged),
        analog=" ".join(name.replace("d_", "a_", 1) for name in bridged),
        control_lines="\n".join(f"r_{name} a_{name} {name} 100" for name in CONTROLS), controls=" ".join(CONTROLS),
        stop=stop, stop_read=stop - 1e-9)


def main():
    setting = setting_from_environment(minutes=25)

    # block runs and the model's calibration
    model, curve, common = characterise(setting)
    calibration = calibrate(model)
    predicted = {select: convert(model, calibration, level, COARSE) for select, level in SEGMENT7_INPUTS.items()}

    # the same codes in the transistor converter
    hex_text = codes_hex(calibration)
    (setting.folder / "codes.hex").write_text(hex_text)
    link = setting.folder / "segment7_top.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/segment7_top.vvp")
    if not link.resolve().is_file():
        raise BlockRunError("build/cosim/segment7_top.vvp is missing: run make rtl")
    writes = len(hex_text.split())
    stop = RESET_RELEASE + (writes + 8 + 16 * len(SEGMENT7_INPUTS) + 4) * PERIOD
    text = run_deck(setting, "segment7_converter", converter_body(stop))
    if read_figures(text, ["done_level"])["done_level"] < setting.vdd / 2:
        raise BlockRunError("the tester did not finish its conversions within the run")
    conversions = parse_conversions(text)
    errors = code_errors(conversions, SEGMENT7_INPUTS)
    measured = {one["select"]: one for one in conversions}

    # results
    # The row's figure, max_error_lsb, is kept for codes from the real-number model on the extracted core. Until
    # then the same error is printed under a name of its own, so that the row stays open.
    print(f"max_error_schematic_lsb = {abs(max_abs_error(errors))}")
    for select, level in SEGMENT7_INPUTS.items():
        model_code, found = predicted[select], measured[select]
        print(f"input {level}: predicted segment {model_code.segment} fine {model_code.fine} code {model_code.code}, "
              f"measured coarse {found['coarse']} segment {found['segment']} fine {found['fine']} code {found['code']}")
    slope_index = len(curve.u) // 2
    gain0 = (curve.a[slope_index + 1] - curve.a[slope_index - 1]) / (curve.u[slope_index + 1] - curve.u[slope_index - 1])
    print(f"gain0 = {gain0:.5f}")
    print(f"k = {model.k:.5f}")
    print(f"alpha = {model.fine.alpha:.5f}")
    print(f"lsb_mv = {model.fine.steps['bit0'] * 1e3:.5f}")
    print(f"comparator_offset_mv = {model.comparator_offset * 1e3:.4f}")
    print(f"fine_f0_mv = {model.fine.f0 * 1e3:.3f}")
    print(f"fine_cm_min_v = {common[0]:.4f}")
    print(f"fine_cm_max_v = {common[1]:.4f}")
    for code, error in sorted(model.dac_errors.items()):
        print(f"coarse code {code} level error {error * 1e3:.3f} mV")
    print("offset codes by segment: " + " ".join(str(offset) for offset in calibration.offsets))
    print("slope codes by segment: " + " ".join(str(slope) for slope in calibration.slopes))
    print(f"calibration at a rail: {'yes' if calibration.rail else 'no'}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, CalibrationError, MeasurementError, OSError) as error:
        print(f"segment7 failed: {error}", file=sys.stderr)
        sys.exit(1)
