"""Calibration bench: the SAR search through the logic, then thresholds in electrons by charge bisection.

Run by signoff once for each mismatch sample, with the corner's header and the cells' netlist.
"""

import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from boctrim.ngspice import Session, SimulationError, failures, user_init
from boctrim.search import SearchError, bisect_crossing, widen_and_bisect
from boctrim.waveform import CODE_BITS, MeasureError, crossings, decode, read_wrdata, value_at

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
SAME_STATE_V = 20e-6
NODESET_MOVED_V = 1e-4
RESOLUTION_E = 10.0
# pre_e and range_e feed a sigma of about 200 e- and a span near 2700 e-, so a coarser step serves
RANGE_RESOLUTION_E = 25.0
SPAN = 0.1
# first guesses at the range codes: about 125 e- for each mV that VTH lies above its calibrated
# level (126 to 129 in the first four samples at tt), and the bracket as a fraction of the guess
RANGE_E_PER_MV = 125.0
PRE_SPAN = 0.04
RANGE_SPAN = 0.06

# charge pulse of a step: 0.5 ns edges around a 1 ns top, 1.5 ns of full current in all
PULSE_AT_S = 20e-9
PULSE_CORNERS_S = (0.0, 0.5e-9, 1.5e-9, 2e-9)
PULSE_WIDTH_S = 1.5e-9
# HIT settles back within 135 ns of the pulse at the calibrated code and at the range codes
# (charges within 30 e- of the threshold), so a step ends 200 ns after it
STEP_END_S = PULSE_AT_S + 200e-9
HIT_SETTLED = 0.1
GAIN_CHARGE_E = 1000.0
# DC trip point: VTHR offsets from VREF tried, in mV
DC_SPAN_MV = 0.5
DC_RESOLUTION_MV = 0.02
DC_LIMIT_MV = 20.0
NO_OPERATING_POINT = "operating point could not be simulated"

FIXTURES = ("cells/channel.spice", "benches/lib/sensor.spice", "benches/lib/refs.spice", "benches/lib/rig.spice",
            "benches/lib/drivers.spice")

# the rig comes first in every deck, so that all draw the same mismatch sample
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

# the code and CAL are held by bench drivers, because an Icarus run in d_cosim can't be restarted
# within one ngspice process; the first state is the bridges' idle one (code 0, CAL low)
STEP = """\
{title}
{common}
.param b4=0 b3=0 b2=0 b1=0 b0=0 calv=0
vc4 c4_l 0 {{b4*{vdd}}}
vc3 c3_l 0 {{b3*{vdd}}}
vc2 c2_l 0 {{b2*{vdd}}}
vc1 c1_l 0 {{b1*{vdd}}}
vc0 c0_l 0 {{b0*{vdd}}}
vcal cal_l 0 {{calv*{vdd}}}
iq in 0 pwl({pulse})
{nodesets}
.end
"""
PLAIN_TITLE = "cal operating points"
STEPS_TITLE = "cal bisection steps from a known operating point"
VTHR_SOURCE = "v.xrig.xrefs.vthr_src"

State = namedtuple("State", "code cal vthr_mv")


class CalError(RuntimeError):
    pass


def deck_text(template, root, header, netlist, vdd, **extra):
    fixtures = "\n".join(f'.include "{root / name}"' for name in FIXTURES)
    common = COMMON.format(header=header, netlist=netlist, fixtures=fixtures, vdd=vdd, vthr_mv=VTHR_MV)
    return template.format(common=common, root=root, vdd=vdd, **extra)


def pulse_points(charge_e):
    """PWL time and current pairs of a charge pulse into IN."""
    current = charge_e * ELECTRON_C / PULSE_WIDTH_S
    levels = (0.0, current, current, 0.0)
    points = [(0.0, 0.0)] + [(PULSE_AT_S + corner, level) for corner, level in zip(PULSE_CORNERS_S, levels)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def vote_time(bit):
    """The middle of the vote window of a bit, 4 for the MSB."""
    index = len(CODE_BITS) - 1 - bit
    cycle = FIRST_VOTE_CYCLE + VOTE_CYCLES / 2 + index * (BIT_WAIT_CYCLES + VOTE_CYCLES)
    return RESET_AT_S + cycle * CLOCK_S


def search_trials(time, signals, half):
    """Bit, trial code and decision of each step of the search, MSB first, from its code waveform.

    The code during a bit's vote holds the decided bits above it, the trial bit set and zeros below;
    the trial bit is kept when it stays set in the final code.
    """
    final = int(decode([signals[name][-1] for name in CODE_BITS], half))
    trials = []
    for bit in range(len(CODE_BITS) - 1, -1, -1):
        when = vote_time(bit)
        trial = int(decode([value_at(time, signals[name], when) for name in CODE_BITS], half))
        expected = (final >> (bit + 1) << (bit + 1)) | (1 << bit)
        if trial != expected:
            raise MeasureError(f"code {trial} at the vote of bit {bit} ({when * 1e6:.3f} us) is no SAR step to {final}")
        trials.append((bit, trial, bool(final >> bit & 1)))
    return trials


def peak_gain(time, out, hit, half, charge_e):
    """OUT's peak above its level at the pulse, in uV per electron, read before HIT can move OUT."""
    baseline = value_at(time, out, PULSE_AT_S)
    after = np.nonzero(time >= PULSE_AT_S)[0]
    peak = after[np.argmax(out[after])]
    if peak == len(time) - 1:
        raise MeasureError("OUT still rises at the end of the run")
    rises, _ = crossings(time, hit, half)
    if hit[0] > half or np.any(rises <= time[peak]):
        raise MeasureError(f"HIT is high before OUT peaks at {time[peak] * 1e9:.1f} ns")
    height = out[peak] - baseline
    if not height > 0:
        raise MeasureError(f"OUT peaks {height * 1e3:.3f} mV from its baseline")
    return height / charge_e * 1e6


def split(thr_e, dc_mv, gain_uv_e):
    """The calibrated threshold's parts in electrons: trim residual, DC threshold, dynamic overdrive, nominal 5 mV."""
    if not (np.isfinite(gain_uv_e) and gain_uv_e > 0 and np.isfinite(thr_e) and np.isfinite(dc_mv)):
        raise MeasureError(f"no split of {thr_e} e-, {dc_mv} mV and {gain_uv_e} uV/e-")
    dc_e = dc_mv * 1e3 / gain_uv_e
    return {
        "quant_e": (dc_mv - VTHR_MV) * 1e3 / gain_uv_e,
        "dc_e": dc_e,
        "dyn_e": thr_e - dc_e,
        "gain_e": VTHR_MV * 1e3 / gain_uv_e,
    }


def run_search(root, folder, header, netlist, vdd):
    """The SAR search in a batch ngspice run; returns the code, its trials, vth at the start and out at the first vote."""
    link = folder / "sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(root / "build/logic/trim_sar_short.vvp")
    end = RESET_AT_S + (SEARCH_CYCLES + 20) * CLOCK_S
    text = deck_text(SEARCH, root, header, netlist, vdd, reset_at=f"{RESET_AT_S:.4g}", end=f"{end:.4g}")
    (folder / "search.sp").write_text(text)
    with open(folder / "search.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    failed = failures((folder / "search.log").read_text(errors="replace").splitlines())
    if result.returncode != 0 or failed:
        raise CalError(f"search run failed: {failed[0] if failed else result.returncode}")
    return read_search(folder / "search_wave.txt", vdd)


def read_search(path, vdd):
    """Code, trials, vth at the start and out at the first vote, from the search waveform."""
    time, signals = read_wrdata(path, ["done", "c4", "c3", "c2", "c1", "c0", "vth", "out"])
    if not signals["done"][-1] > vdd / 2:
        raise CalError("the search did not finish")
    code = int(decode([signals[name][-1] for name in CODE_BITS], vdd / 2))
    trials = search_trials(time, signals, vdd / 2)
    first_vote = value_at(time, signals["out"], RESET_AT_S + FIRST_VOTE_CYCLE * CLOCK_S)
    return code, trials, float(signals["vth"][0]), first_vote


class Bench:
    """Operating points and bisection steps of one sample in one libngspice session.

    An operating point from scratch takes about 3000 iterations of gmin stepping, more than a whole
    step. So each state is solved once in the plain circuit, and a second copy of the deck takes
    that solution as its nodesets, from which every step's operating point takes a few iterations.
    Only alterparam and reset change that copy, because libngspice never frees a loaded circuit.
    """

    def __init__(self, folder, deck, vdd):
        self.folder, self.deck, self.vdd = folder, deck, vdd
        path = folder / "ops.sp"
        path.write_text(deck(PLAIN_TITLE, ""))
        self.session = Session(str(path), log_path=str(folder / "steps.log"), init_lines=user_init())
        self.nodes = None
        self.state = None
        self.baseline = None
        self.params = {}
        self.steps = 0
        self.session.command("op")
        self.idle = self.session.voltages()
        self.vref = self.idle["xrig.xrefs.vref_s"]
        if abs(self.idle["xrig.xrefs.vthr_s"] - self.vref - VTHR_MV * 1e-3) > 1e-6:
            raise CalError("VTHR is not VREF + 5 mV in the plain circuit")

    def solve(self, state):
        """Node voltages of a state, from an operating point of the plain circuit."""
        self.session.use(PLAIN_TITLE)
        levels = {f"vc{bit}": (state.code >> bit & 1) * self.vdd for bit in range(len(CODE_BITS))}
        levels["vcal"] = state.cal * self.vdd
        levels[VTHR_SOURCE] = self.vref + state.vthr_mv * 1e-3
        for name, level in levels.items():
            self.session.command(f"alter {name} dc = {level:.9g}")
        self.session.command("op")
        return self.session.voltages()

    def load(self, state):
        """Solve a state and set the step circuit to it."""
        solution = self.solve(state)
        nodes = sorted(solution)
        if self.nodes is None:
            self.nodes = nodes
            nodesets = "\n".join(f".param ns{index} = 0\n.nodeset v({name})={{ns{index}}}" for index, name in enumerate(nodes))
            path = self.folder / "steps.sp"
            path.write_text(self.deck(STEPS_TITLE, nodesets))
            self.session.command(f"source {path}")
        elif nodes != self.nodes:
            raise CalError("the plain circuit's nodes changed")
        self.session.use(STEPS_TITLE)

        params = {f"b{bit}": state.code >> bit & 1 for bit in range(len(CODE_BITS))}
        params.update(calv=state.cal, vthr_mv=state.vthr_mv)
        params.update((f"ns{index}", solution[name]) for index, name in enumerate(nodes))
        # a nodeset only starts Newton's method, so one that moved less than this is left as it is
        changed = {name: value for name, value in params.items()
                   if not name.startswith("ns") or abs(value - self.params.get(name, np.inf)) > NODESET_MOVED_V}
        for name, value in changed.items():
            self.session.command(f"alterparam {name}={value:.10g}")
        self.params.update(changed)
        self.session.command("reset")
        self.session.command("op")
        loaded = self.session.voltages()
        for name in ("xrig.xch.xcore.vth", "out"):
            if abs(loaded[name] - solution[name]) > SAME_STATE_V:
                raise CalError(f"the step circuit is not the plain circuit's sample: {name} {loaded[name]:.6f} against {solution[name]:.6f} V")
        self.state = state
        self.baseline = loaded["out"]

    def pulse(self, charge_e):
        """A step: a charge pulse from the loaded operating point; returns time, HIT and OUT."""
        self.steps += 1
        self.session.command(f"alter @iq[pwl] = [ {pulse_points(charge_e)} ]")
        self.session.command(f"tran 1n {STEP_END_S:.4g}")
        return self.session.vector("time"), self.session.vector("v(hit)"), self.session.vector("v(out)")

    def trips(self, charge_e):
        _, hit, _ = self.pulse(charge_e)
        if hit.max() > self.vdd / 2:
            return True
        if hit[-1] > HIT_SETTLED * self.vdd:
            raise CalError(f"HIT still at {hit[-1]:.3f} V at the end of a step of {charge_e:.0f} e-")
        return False

    def gain_uv_e(self):
        time, hit, out = self.pulse(GAIN_CHARGE_E)
        return peak_gain(time, out, hit, self.vdd / 2, GAIN_CHARGE_E)

    def set_vthr(self, vthr_mv):
        self.session.command(f"alter {VTHR_SOURCE} dc = {self.vref + vthr_mv * 1e-3:.9g}")

    def hit_at_dc(self, vthr_mv):
        """HIT high at this VTHR offset with no charge; OUT must stay at the settled baseline."""
        self.set_vthr(vthr_mv)
        self.session.command("op")
        solution = self.session.voltages()
        if abs(solution["out"] - self.baseline) > SAME_STATE_V:
            raise CalError(f"OUT moved {(solution['out'] - self.baseline) * 1e6:.1f} uV at a VTHR offset of {vthr_mv:.3f} mV")
        return solution["hit"] > self.vdd / 2

    def dc_side(self, vthr_mv):
        """1 above the DC trip point (HIT low), -1 below it or where no operating point is found."""
        try:
            return -1 if self.hit_at_dc(vthr_mv) else 1
        except SimulationError as error:
            if NO_OPERATING_POINT not in str(error):
                raise
            return -1

    def dc_threshold_mv(self):
        """The DC trip point above the settled baseline, from the VTHR offset below which HIT is high with no charge."""
        # Newton's method alone, from the nodesets, so that a probe fails in a few iterations where
        # no operating point near them exists: on the high side far from them, and within about
        # 0.01 mV of the trip point, where HIT sits at the threshold of the servo's hold logic and
        # one solution holds the servo 0.9 mV off the baseline. Such a probe counts as HIT high.
        self.session.command("optran 1 0 0 0 10u 0")
        try:
            trip = bisect_crossing(self.dc_side, 0.0, DC_SPAN_MV, DC_RESOLUTION_MV, -DC_LIMIT_MV, DC_LIMIT_MV)
        except SearchError as error:
            raise CalError(f"no DC trip point: {error}") from None
        finally:
            self.session.command("optran 1 1 1 100n 10u 0")

        # with every fallback allowed, HIT must be high just below the trip point and low just above it
        if not self.hit_at_dc(trip - 2 * DC_RESOLUTION_MV):
            raise CalError(f"HIT is low at DC {2 * DC_RESOLUTION_MV:g} mV below the trip point")
        if self.hit_at_dc(trip + 2 * DC_RESOLUTION_MV):
            raise CalError(f"HIT is high at DC {2 * DC_RESOLUTION_MV:g} mV above the trip point")
        self.set_vthr(self.state.vthr_mv)
        return self.state.vthr_mv - trip

    def keeps(self, code):
        """The settled decision at a trial code: HIT with CAL high and no charge."""
        return self.solve(State(code, 1, VTHR_MV))["hit"] > self.vdd / 2


def threshold(bench, state, guess, span=SPAN, resolution=RESOLUTION_E):
    bench.load(state)
    return widen_and_bisect(bench.trips, guess, max(span * guess, 8 * resolution), resolution, 30000.0)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    code, trials, vth_search, out_first_vote = run_search(root, folder, header, netlist, vdd)
    print(f"code = {code}")

    def deck(title, nodesets):
        return deck_text(STEP, root, header, netlist, vdd, title=title, pulse=pulse_points(0.0), nodesets=nodesets)

    bench = Bench(folder, deck, vdd)
    vth_steps, out_steps = bench.idle["xrig.xch.xcore.vth"], bench.idle["out"]
    if abs(vth_steps - vth_search) > SAME_STATE_V:
        raise CalError(f"the step deck is not the search deck's sample: vth {vth_steps:.6f} against {vth_search:.6f} V")
    moved = out_first_vote - out_steps
    print(f"first_vote_mv = {moved * 1e3:.3f}")
    if abs(moved) > FIRST_VOTE_LIMIT_V:
        raise CalError(f"OUT at the first vote lies {moved * 1e3:.2f} mV off OUT at the threshold steps")

    # settled decisions at the search's trial codes
    matches = {bit: int(bench.keeps(trial) == kept) for bit, trial, kept in trials}

    # calibrated threshold and its split
    thr = threshold(bench, State(code, 0, VTHR_MV), 1000.0)
    gain = bench.gain_uv_e()
    dc_mv = bench.dc_threshold_mv()
    parts = split(thr, dc_mv, gain)

    # trim range
    raised_mv = RANGE_VTHR_MV - VTHR_MV + LSB_MV * (16 - code)
    coarse = {"resolution": RANGE_RESOLUTION_E}
    pre = threshold(bench, State(16, 0, RANGE_VTHR_MV), thr + RANGE_E_PER_MV * raised_mv, PRE_SPAN, **coarse)
    electrons_per_mv = (pre - thr) / raised_mv
    low = threshold(bench, State(0, 0, RANGE_VTHR_MV), pre - electrons_per_mv * 16 * LSB_MV, RANGE_SPAN, **coarse)
    high = threshold(bench, State(31, 0, RANGE_VTHR_MV), pre + electrons_per_mv * 15 * LSB_MV, RANGE_SPAN, **coarse)

    print(f"thr_e = {thr:.1f}")
    print(f"pre_e = {pre:.1f}")
    print(f"range_e = {high - low:.1f}")
    print(f"gain_uv_e = {gain:.4f}")
    print(f"dc_mv = {dc_mv:.3f}")
    for name, value in parts.items():
        print(f"{name} = {value:.1f}")
    for bit, match in matches.items():
        print(f"bit{bit}_match = {match}")
    print(f"bits_matched = {sum(matches.values())}")
    print(f"steps = {bench.steps}")
    bench.session.close()


if __name__ == "__main__":
    try:
        main()
    except (CalError, SimulationError, SearchError, MeasureError, KeyError) as error:
        print(f"cal failed: {error}", file=sys.stderr)
        sys.exit(1)
