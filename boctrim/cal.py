"""Calibration bench: the SAR search through the logic, then thresholds in electrons by charge bisection.

Run by signoff once for each mismatch sample, with the corner's header and the cells' netlist.
"""

import os
import subprocess
import sys
from pathlib import Path

from boctrim.ngspice import FAILURE, Session, SimulationError, user_init
from boctrim.search import SearchError, widen_and_bisect
from boctrim.waveform import CODE_BITS, MeasureError, decode, read_wrdata, value_at

ELECTRON_C = 1.602176634e-19
CLOCK_S = 20e-9
RESET_AT_S = 100e-9
# the short logic build (Makefile, trim_sar_short.vvp): cycles from reset to the first trial code,
# settling cycles of each trial code (the RTL default) and the vote window of each bit
WAIT_START_CYCLES = 256
BIT_WAIT_CYCLES = 64
VOTE_CYCLES = 8
FIRST_VOTE_CYCLE = WAIT_START_CYCLES + BIT_WAIT_CYCLES
SEARCH_CYCLES = WAIT_START_CYCLES + len(CODE_BITS) * (BIT_WAIT_CYCLES + VOTE_CYCLES)
VTHR_MV = 5.0
RANGE_VTHR_MV = 45.0
LSB_MV = 0.8
FIRST_VOTE_LIMIT_V = LSB_MV / 2 * 1e-3
RESOLUTION_E = 10.0
# pre_e and range_e feed a sigma of about 200 e- and a span near 2700 e-, so a coarser step serves
RANGE_RESOLUTION_E = 25.0
PULSE_AT_S = 0.1e-6
STEP_END_S = 0.4e-6
SPAN = 0.1
# the discriminator fires on a short pulse about this far past VTH; it only sets the first guesses
OVERDRIVE_MV = 3.0

FIXTURES = ("cells/channel.spice", "benches/lib/sensor.spice", "benches/lib/refs.spice", "benches/lib/rig.spice",
            "benches/lib/drivers.spice")

# the rig comes first in both decks, so that both draw the same mismatch sample
COMMON = """\
.include "{header}"
.include "{netlist}"
{fixtures}
xrig in out hit c4 c3 c2 c1 c0 cal settle vdd vnbr 0 rig ileak=10n vthr_mv={{vthr_mv}}
.param vthr_mv = {vthr_mv}
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
vnbr vnbr 0 {vdd}
rdrv_settle settle 0 1k
"""

# The search starts from the settled operating point in which the steps measure, so SETTLE stays
# low and the logic's own SETTLE output only drives a load. Its clock is analog, because with the
# event-domain clock 2 of 17 mismatch samples stopped with the Icarus shim's time reversal.
SEARCH = """\
cal search through the logic
{common}
.param reset_at = {reset_at}
.model sar d_cosim simulation="ivlng" sim_args=["./sar.vvp"]
.include "{root}/benches/lib/logic.spice"
.include "{root}/benches/lib/clock_analog.spice"
rload_settle settle_l 0 1k
.control
save v(done_a) v(c4) v(c3) v(c2) v(c1) v(c0) v(xrig.xch.xcore.vth) v(out)
tran 2n {end}
wrdata search_wave.txt v(done_a) v(c4) v(c3) v(c2) v(c1) v(c0) v(xrig.xch.xcore.vth) v(out)
.endc
.end
"""

# the loaded code and a low CAL are held by bench drivers, because an Icarus run in d_cosim
# can't be restarted within one ngspice process
STEP = """\
cal bisection steps at a loaded code
{common}
.param b4=1 b3=0 b2=0 b1=0 b0=0 calv=1 qe=0 tw=1.5n
vc4 c4_l 0 {{b4*{vdd}}}
vc3 c3_l 0 {{b3*{vdd}}}
vc2 c2_l 0 {{b2*{vdd}}}
vc1 c1_l 0 {{b1*{vdd}}}
vc0 c0_l 0 {{b0*{vdd}}}
vcal cal_l 0 {{calv*{vdd}}}
iq in 0 pwl(0 0 {at0:.6g} 0 {at1:.6g} {{qe*{electron}/tw}} {at2:.6g} {{qe*{electron}/tw}} {at3:.6g} 0)
.end
"""


class CalError(RuntimeError):
    pass


def deck_text(template, root, header, netlist, vdd, **extra):
    fixtures = "\n".join(f'.include "{root / name}"' for name in FIXTURES)
    common = COMMON.format(header=header, netlist=netlist, fixtures=fixtures, vdd=vdd, vthr_mv=VTHR_MV)
    return template.format(common=common, root=root, vdd=vdd, electron=ELECTRON_C, **extra)


def run_search(root, folder, header, netlist, vdd):
    """The SAR search in a batch ngspice run; returns the code, vth at the start and out at the first vote."""
    link = folder / "sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(root / "build/logic/trim_sar_short.vvp")
    end = RESET_AT_S + (SEARCH_CYCLES + 20) * CLOCK_S
    text = deck_text(SEARCH, root, header, netlist, vdd, reset_at=f"{RESET_AT_S:.4g}", end=f"{end:.4g}")
    (folder / "search.sp").write_text(text)
    with open(folder / "search.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failed = [line for line in (folder / "search.log").read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise CalError(f"search run failed: {failed[0] if failed else result.returncode}")
    time, signals = read_wrdata(folder / "search_wave.txt", ["done", "c4", "c3", "c2", "c1", "c0", "vth", "out"])
    if not signals["done"][-1] > vdd / 2:
        raise CalError("the search did not finish")
    code = int(decode([signals[name][-1] for name in CODE_BITS], vdd / 2))
    first_vote = value_at(time, signals["out"], RESET_AT_S + FIRST_VOTE_CYCLE * CLOCK_S)
    return code, signals["vth"][0], first_vote


class Steps:
    """Bisection steps in one libngspice session: a short transient from the operating point for each charge."""

    def __init__(self, folder, deck, vdd):
        self.session = Session(str(deck), log_path=str(folder / "steps.log"), init_lines=user_init())
        self.vdd = vdd
        self.count = 0

    def set(self, **values):
        for name, value in values.items():
            self.session.command(f"alterparam {name}={value:.6g}")
        self.session.command("reset")

    def operating_point(self):
        self.session.command("op")
        return self.session.vector("v(xrig.xch.xcore.vth)")[0], self.session.vector("v(out)")[0]

    def set_code(self, code, vthr_mv):
        bits = {f"b{bit}": (code >> bit) & 1 for bit in range(5)}
        self.set(calv=0, vthr_mv=vthr_mv, **bits)

    def trips(self, charge_e):
        self.count += 1
        self.set(qe=charge_e)
        self.session.command(f"tran 1n {STEP_END_S:.3g}")
        time, hit = self.session.vector("time"), self.session.vector("v(hit)")
        if hit[(time < PULSE_AT_S)].max() > self.vdd / 2:
            return True
        return hit[time >= PULSE_AT_S].max() > self.vdd / 2


def threshold(steps, code, vthr_mv, guess, span=SPAN, resolution=RESOLUTION_E):
    steps.set_code(code, vthr_mv)
    return widen_and_bisect(steps.trips, guess, max(span * guess, 8 * resolution), resolution, 30000.0)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    code, vth_search, out_first_vote = run_search(root, folder, header, netlist, vdd)
    print(f"code = {code}")

    deck = folder / "steps.sp"
    edges = {f"at{index}": PULSE_AT_S + delay for index, delay in enumerate((0.0, 0.5e-9, 1.5e-9, 2e-9))}
    deck.write_text(deck_text(STEP, root, header, netlist, vdd, **edges))
    steps = Steps(folder, deck, vdd)
    # the search starts from the bridges' idle levels: code 0 and CAL low
    steps.set_code(0, VTHR_MV)
    vth_steps, out_steps = steps.operating_point()
    if abs(vth_steps - vth_search) > 20e-6:
        raise CalError(f"the step deck is not the search deck's sample: vth {vth_steps:.6f} against {vth_search:.6f} V")
    moved = out_first_vote - out_steps
    print(f"first_vote_mv = {moved * 1e3:.3f}")
    if abs(moved) > FIRST_VOTE_LIMIT_V:
        raise CalError(f"OUT at the first vote lies {moved * 1e3:.2f} mV off OUT at the threshold steps")

    thr = threshold(steps, code, VTHR_MV, 1000.0)
    electrons_per_mv = thr / (VTHR_MV + OVERDRIVE_MV)
    coarse = {"resolution": RANGE_RESOLUTION_E}
    pre = threshold(steps, 16, RANGE_VTHR_MV, electrons_per_mv * (RANGE_VTHR_MV + OVERDRIVE_MV), **coarse)
    low = threshold(steps, 0, RANGE_VTHR_MV, electrons_per_mv * (RANGE_VTHR_MV - 16 * LSB_MV + OVERDRIVE_MV), SPAN / 2, **coarse)
    high = threshold(steps, 31, RANGE_VTHR_MV, electrons_per_mv * (RANGE_VTHR_MV + 15 * LSB_MV + OVERDRIVE_MV), SPAN / 2, **coarse)
    print(f"thr_e = {thr:.1f}")
    print(f"pre_e = {pre:.1f}")
    print(f"range_e = {high - low:.1f}")
    print(f"steps = {steps.count}")
    steps.session.close()


if __name__ == "__main__":
    try:
        main()
    except (CalError, SimulationError, SearchError, MeasureError, KeyError) as error:
        print(f"cal failed: {error}", file=sys.stderr)
        sys.exit(1)
