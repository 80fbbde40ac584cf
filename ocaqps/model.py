import cmath
import math
from dataclasses import dataclass, field

EXCITATION_HZ = 159e3
INPUT_PEAK = 20e-3
RESET_CODE = 16
TOP_CODE = 31
SEARCH_BITS = (32, 16, 8, 4, 2, 1)  # n = {code[4:0], half}
BANK_LINES = ("c0", "c1", "c2", "c3", "c4")


class ModelError(ValueError):
    """A parameter set that cannot describe a working chain."""


# BLOCKS
# Every gain and admittance is the complex value at 159 kHz, so the finite loop bandwidths of the
# DDCCs and the buffer, which make up the extra lag E, sit in their phases.

@dataclass(frozen=True)
class Integrator:
    """DDCC1 with R1 on X and the bank on Z: vx = (b1 + b3) vin - b2 vc - rx ix, iz = a ix.

    Y1 and Y3 both take vin inside apf_core, so only their sum b13 is seen.
    """
    b13: complex
    b2: complex
    a: complex
    rx: complex
    x_load: complex  # admittance on X: R1 and the node's capacitance
    vc_node: complex  # admittance on vc at code 0: the bank's fixed part, gates and wiring
    vc_from_vz: complex = 0j  # current into vc per volt of vz, through DDCC2's input devices

    @property
    def r1(self):
        return 1 / self.x_load.real


@dataclass(frozen=True)
class GainStage:
    """DDCC2 with R2 on X and R3, Cz on Z: vx = b1 vc - b2 vin + b3 vz - rx ix, iz = a ix."""
    b1: complex
    b2: complex
    b3: complex
    a: complex
    rx: complex
    x_load: complex  # R2, the buffer's input and the node's capacitance
    z_load: complex  # R3, Cz, the Z output's own conductance and the Y3 gates
    z_from_vin: complex = 0j  # current into vz per volt of vin beside a ix, the Y3 gates' share
    z_from_vc: complex = 0j

    @property
    def r2(self):
        return 1 / self.x_load.real

    @property
    def r3(self):
        return (1 / self.z_load).real

    def transconductance(self):
        """Z current per volt of b1 vc - b2 vin + b3 vz, with X loaded."""
        return self.a * self.x_load / (1 + self.rx * self.x_load)

    def loop_gain(self):
        """g of the regenerative Z2-to-Y3 loop."""
        return self.transconductance() * self.b3 / self.z_load


@dataclass(frozen=True)
class Bank:
    """Admittance that each code line (and the half unit) adds on vc when high."""
    lines: dict  # c0 .. c4 and ch

    def admittance(self, code, half):
        if not 0 <= code <= TOP_CODE:
            raise ModelError(f"code {code} outside 0 to {TOP_CODE}")
        total = sum(self.lines[line] for bit, line in enumerate(BANK_LINES) if code >> bit & 1)
        return total + (self.lines["ch"] if half else 0)

    def capacitance(self, line):
        return self.lines[line].imag / (2 * math.pi * EXCITATION_HZ)


@dataclass(frozen=True)
class Detector:
    """Hold switch and comparator: the decision reads short while held minus live exceeds the threshold.

    The held sample carries the pedestal, and both instants come late by the mean sampling delay.
    """
    offset: float  # comparator threshold, V, input-referred
    pedestal: float  # held sample minus the output at the hold instant, V
    delay: float  # mean of the hold and strobe delays, s


@dataclass(frozen=True)
class Chip:
    integrator: Integrator
    gain_stage: GainStage
    buffer: complex  # vout / vx2
    bank: Bank
    detector: Detector
    harmonics: dict = field(default_factory=dict)  # order: amplitude ratio times exp(j theta)
    large_signal_deg: float = 0.0  # extra lag of the fundamental at the working swing
    vcm_source: complex = 0j  # vcm's source impedance, which every passive's current returns through


# SIGNAL PATH

def nodes(chip, code, half=False):
    """Node voltages about vcm per volt of vin about vcm (small signal).

    DDCC1 feeds vc:  a1 x1_load vx1 + vc_from_vz vz = (bank + vc_node) vc
                     vx1 = (b13 - b2 vc) / (1 + rx1 x1_load)
    DDCC2 feeds vz:  S2 (b1 vc - b2 + b3 vz) + z_from_vin + z_from_vc vc = z_load vz
                     with S2 = a2 x2_load / (1 + rx2 x2_load), so that g = S2 b3 / z_load
    """
    one, two = chip.integrator, chip.gain_stage
    bank = one.vc_node + chip.bank.admittance(code, half)

    drive = one.a * one.x_load / (1 + one.rx * one.x_load)
    settle = bank + drive * one.b2
    vc_fixed = drive * one.b13 / settle  # vc = vc_fixed + vc_per_vz vz
    vc_per_vz = one.vc_from_vz / settle

    gm = two.transconductance()
    from_vc = gm * two.b1 + two.z_from_vc
    vz = (vc_fixed * from_vc + two.z_from_vin - gm * two.b2) / (
        two.z_load - gm * two.b3 - vc_per_vz * from_vc)
    vc = vc_fixed + vc_per_vz * vz

    vx1 = (one.b13 - one.b2 * vc) / (1 + one.rx * one.x_load)
    vx2 = (two.b1 * vc - two.b2 + two.b3 * vz) / (1 + two.rx * two.x_load)
    vout = chip.buffer * vx2
    return {"vc": vc, "vx1": vx1, "vx2": vx2, "vz": vz, "vout": vout, "bank": bank}


def return_current(chip, node):
    """Current into vcm per volt of input, through R1, R2, R3 with Cz, and the bank."""
    return (node["vx1"] / chip.integrator.r1 + node["vx2"] / chip.gain_stage.r2
            + node["vz"] * chip.gain_stage.z_load + node["vc"] * node["bank"])


def transfer(chip, code, half=False):
    """vout about vcm over vin, the large-signal lag included."""
    node = nodes(chip, code, half)
    shared = 1 + chip.vcm_source * return_current(chip, node)
    return node["vout"] / shared * cmath.exp(-1j * math.radians(chip.large_signal_deg))


def lag_deg(chip, code, half=False):
    return -math.degrees(cmath.phase(transfer(chip, code, half)))


def gain_db(chip, code, half=False):
    return 20 * math.log10(abs(transfer(chip, code, half)))


def small_signal_lag_deg(chip, code, half=False):
    return lag_deg(chip, code, half) - chip.large_signal_deg


# DETECTOR

def detector_margin(detector, harmonics, amplitude, lag):
    """Held minus live minus the threshold, V; positive reads short of 90 degrees.

    The output is amplitude * sum r_k sin(k (w t - lag) + theta_k) over odd k. The hold instant is
    90 degrees and the strobe 270 degrees, each late by the delay, so even orders and DC cancel.
    """
    delay = 2 * math.pi * EXCITATION_HZ * detector.delay
    phase = math.radians(lag)
    difference = 2 * math.cos(phase - delay)
    for order, ratio in harmonics.items():
        if order % 2 == 0:
            continue
        difference += 2 * abs(ratio) * math.sin(
            order * math.pi / 2 + order * (delay - phase) + cmath.phase(ratio))
    return amplitude * difference - (detector.offset - detector.pedestal)


def decision(chip, code, half=False):
    """True when the comparator reads the lag short of 90 degrees at this bank state."""
    amplitude = abs(transfer(chip, code, half)) * INPUT_PEAK
    return detector_margin(chip.detector, chip.harmonics, amplitude, lag_deg(chip, code, half)) > 0


def balance_deg(detector, harmonics, amplitude, low=45.0, high=135.0, steps=60):
    """Lag at which the decision flips, by bisection."""
    if detector_margin(detector, harmonics, amplitude, low) <= 0 or \
            detector_margin(detector, harmonics, amplitude, high) > 0:
        raise ModelError("the decision does not flip between 45 and 135 degrees")
    for _ in range(steps):
        middle = (low + high) / 2
        if detector_margin(detector, harmonics, amplitude, middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# CALIBRATION

@dataclass(frozen=True)
class Calibration:
    code: int  # final code, or the reset code after a failed check
    error: bool  # cal_err
    trials: tuple  # (code, half, decision) of each frame, checks first


def calibrate(decide):
    """The sequencer's calibration with decide(code, half) giving dec.

    Check frames at codes 0 and 31 must read short and past. The search then sets each bit of
    n = {code, half}, keeps it while dec reads short, and ends at code + half, capped at 31.
    """
    trials = []

    def frame(code, half):
        short = bool(decide(code, half))
        trials.append((code, half, short))
        return short

    bottom, top = frame(0, False), frame(TOP_CODE, False)
    if not bottom or top:
        return Calibration(RESET_CODE, True, tuple(trials))
    count = 0
    for bit in SEARCH_BITS:
        trial = count | bit
        if frame(trial >> 1, bool(trial & 1)):
            count = trial
    return Calibration(min((count + 1) >> 1, TOP_CODE), False, tuple(trials))


@dataclass(frozen=True)
class Prediction:
    lag_untrimmed_deg: float
    gain_untrimmed_db: float
    calibration: Calibration
    lag_deg: float  # None after cal_err
    balance_deg: float


def predict(chip):
    calibration = calibrate(lambda code, half: decision(chip, code, half))
    amplitude = abs(transfer(chip, RESET_CODE)) * INPUT_PEAK
    return Prediction(
        lag_untrimmed_deg=lag_deg(chip, RESET_CODE),
        gain_untrimmed_db=gain_db(chip, RESET_CODE),
        calibration=calibration,
        lag_deg=None if calibration.error else lag_deg(chip, calibration.code),
        balance_deg=balance_deg(chip.detector, chip.harmonics, amplitude))
