# ==============================================================================
# model.py : phase-domain model of the ERMIS loop
# ==============================================================================

import bisect
import dataclasses
import math
from dataclasses import dataclass

import numpy as np

F_REF = 250e6
BANDS = 32

RATIO_MIN = 16
RATIO_MAX = 31

GEAR = 3.0      # coarse pump current in the pull-in gear over the low gear's


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

def _segment(grid, x):
    """Index of the grid segment holding x, the end segments extended outwards."""
    return min(max(bisect.bisect_right(grid, x) - 1, 0), len(grid) - 2)


def _interpolate(grid, values, x):
    index = _segment(grid, x)
    x0, x1 = grid[index], grid[index + 1]
    y0, y1 = values[index], values[index + 1]
    return float(y0 + (y1 - y0) * (x - x0) / (x1 - x0))


def _real(value, name, allow_infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: not a number ({value!r})")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not allow_infinite):
        raise ValueError(f"{name}: not a finite number ({value})")
    return value


@dataclass
class Tuning:
    """Ring frequency against band, vcoarse and vfine at one corner."""

    vcoarse: np.ndarray
    f_hz: np.ndarray
    kappa: np.ndarray
    vmid: float

    def __post_init__(self):
        self.vcoarse = np.asarray(self.vcoarse, dtype=float)
        self.f_hz = np.asarray(self.f_hz, dtype=float)
        self.kappa = np.asarray(self.kappa, dtype=float)
        self.vmid = _real(self.vmid, "vmid")
        columns = len(self.vcoarse)
        if self.vcoarse.ndim != 1 or columns < 2:
            raise ValueError("tuning: vcoarse must be a 1-D grid of two points or more")
        if np.any(np.diff(self.vcoarse) <= 0):
            raise ValueError("tuning: vcoarse grid is not strictly ascending")
        for name in ("f_hz", "kappa"):
            table = getattr(self, name)
            if table.shape != (BANDS, columns):
                raise ValueError(f"tuning: {name} has shape {table.shape}, "
                                 f"not ({BANDS}, {columns})")
        for name in ("vcoarse", "f_hz", "kappa"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"tuning: non-finite value in {name}")
        if np.any(self.f_hz <= 0):
            raise ValueError("tuning: ring frequency must be positive on the grid")

    def _band(self, band):
        if int(band) != band or not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        return int(band)

    def centre(self, band, vcoarse):
        """Frequency at vfine = vmid, linear between and beyond the grid points, in Hz."""
        return _interpolate(self.vcoarse, self.f_hz[self._band(band)], vcoarse)

    def share(self, band, vcoarse):
        """Fine gain share in 1/V, held at the end values outside the grid."""
        return float(np.interp(vcoarse, self.vcoarse, self.kappa[self._band(band)]))

    def frequency(self, band, vcoarse, vfine):
        rate = self.centre(band, vcoarse) * (1 + self.share(band, vcoarse) * (vfine - self.vmid))
        return max(rate, 0.0)

    def kf(self, band, vcoarse):
        return self.share(band, vcoarse) * self.centre(band, vcoarse)

    def kc(self, band, vcoarse):
        row = self.f_hz[self._band(band)]
        index = _segment(self.vcoarse, vcoarse)
        return float((row[index + 1] - row[index])
                     / (self.vcoarse[index + 1] - self.vcoarse[index]))

    def lock_vcoarse(self, band, target_hz):
        """Lowest vcoarse on the grid where the band runs at target_hz with vfine at vmid."""
        row = self.f_hz[self._band(band)]
        for index in range(len(self.vcoarse) - 1):
            f0, f1 = row[index], row[index + 1]
            if min(f0, f1) <= target_hz <= max(f0, f1):
                if f1 == f0:
                    return float(self.vcoarse[index])
                v0, v1 = self.vcoarse[index], self.vcoarse[index + 1]
                return float(v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0))
        return None

    def to_dict(self):
        return {"vcoarse": self.vcoarse.tolist(), "f_hz": self.f_hz.tolist(),
                "kappa": self.kappa.tolist(), "vmid": self.vmid}

    @classmethod
    def from_dict(cls, data):
        names = {"vcoarse", "f_hz", "kappa", "vmid"}
        if not isinstance(data, dict) or set(data) != names:
            keys = sorted(data) if isinstance(data, dict) else type(data).__name__
            raise ValueError(f"tuning: expected keys {sorted(names)}, got {keys}")
        try:
            arrays = {name: np.array(data[name], dtype=float)
                      for name in ("vcoarse", "f_hz", "kappa")}
        except (TypeError, ValueError) as error:
            raise ValueError(f"tuning: garbled table ({error})") from None
        return cls(vmid=data["vmid"], **arrays)


# ------------------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------------------

@dataclass
class Params:
    """Loop parameters at one corner, from block simulations."""

    ratio: int
    kf: float
    kc: float
    icp_f: float
    icp_c: float
    r1: float
    c1: float
    c2: float
    rd: float
    cc: float
    vmid: float
    vcmid: float
    t_div: float
    t_overlap: float = 40e-12
    icp_f_mismatch: float = 0.0
    icp_c_mismatch: float = 0.0
    t_zero_f: float = 0.0
    t_zero_c: float = 0.0
    leak_fine: float = 0.0
    leak_coarse: float = 0.0
    slip_window: float = 50e-12
    f_ref: float = F_REF
    rd_hold: float = math.inf          # left at vfine while hold opens the divider
    r_preset_coarse: float = 0.0       # switch and bias resistance of the coarse preset
    v_min: float = -math.inf           # range that the pumps can drive vfine and vcoarse over
    v_max: float = math.inf
    icp_c_gear: float | None = None    # coarse pump in the pull-in gear, GEAR times icp_c if None
    icp_c_gear_mismatch: float | None = None   # its own up/down mismatch, icp_c_mismatch if None

    def to_dict(self):
        return dataclasses.asdict(self)

    def coarse_current(self, gear):
        """Coarse pump current in the low gear or, with gear high, the pull-in gear."""
        if not gear:
            return self.icp_c
        return GEAR * self.icp_c if self.icp_c_gear is None else self.icp_c_gear

    def coarse_mismatch(self, gear):
        """Coarse pump up/down mismatch in the low gear or the pull-in gear."""
        if not gear or self.icp_c_gear_mismatch is None:
            return self.icp_c_mismatch
        return self.icp_c_gear_mismatch

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError(f"params: expected a mapping, got {type(data).__name__}")
        fields = {item.name: item for item in dataclasses.fields(cls)}
        unknown = sorted(set(data) - set(fields))
        if unknown:
            raise ValueError(f"params: unknown key '{unknown[0]}'")
        values = {}
        for name, item in fields.items():
            if name not in data:
                if item.default is dataclasses.MISSING:
                    raise ValueError(f"params: missing key '{name}'")
                continue
            if name == "ratio":
                if isinstance(data[name], bool) or not isinstance(data[name], int):
                    raise ValueError(f"params: ratio must be an integer, not {data[name]!r}")
                values[name] = data[name]
            elif name in ("icp_c_gear", "icp_c_gear_mismatch") and data[name] is None:
                values[name] = None
            else:
                values[name] = _real(data[name], f"params: {name}",
                                     allow_infinite=name in ("rd", "rd_hold", "v_min", "v_max"))
        return cls(**values)


def search_code(reaches):
    """Band code of the logic's binary search, MSB first. reaches(band) is true when the
    band's count is at least 64 in 64 reference cycles, and the bit then stays set."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if reaches(code | bit):
            code |= bit
    return code


def search_band(tuning, target_hz, vcoarse):
    """Band that a binary search MSB first settles on: the slowest still at or above target."""
    return search_code(lambda band: tuning.frequency(band, vcoarse, tuning.vmid) >= target_hz)


def lock_point(tuning, target_hz, vcmid):
    """Band and vcoarse at which the loop locks to target_hz after a band search at vcmid."""
    band = search_band(tuning, target_hz, vcmid)
    for candidate in (band, band + 1, band - 1):
        if 0 <= candidate < BANDS:
            vcoarse = tuning.lock_vcoarse(candidate, target_hz)
            if vcoarse is not None:
                return candidate, vcoarse
    raise ValueError(f"no band near {band} reaches {target_hz / 1e9:.3f} GHz on the grid")


# ------------------------------------------------------------------------------
# Planned values
# ------------------------------------------------------------------------------

NOMINAL_VMID     = 0.35
NOMINAL_VCMID    = 0.35
NOMINAL_F_FAST   = 11e9      # band 0 at vcmid
NOMINAL_F_SLOW   = 2e9       # band 31 at vcmid
NOMINAL_KC_SHARE = 1.4       # 1/V at vcmid
NOMINAL_KAPPA    = 0.10      # 1/V
NOMINAL_GRID     = np.round(np.arange(0.05, 0.651, 0.05), 3)


def nominal_tuning():
    """Synthetic tuning table with f = f0(vcoarse) / (1 + k * band)."""
    k = (NOMINAL_F_FAST / NOMINAL_F_SLOW - 1) / (BANDS - 1)
    f0 = NOMINAL_F_FAST * (1 + NOMINAL_KC_SHARE * (NOMINAL_GRID - NOMINAL_VCMID))
    bands = np.arange(BANDS)[:, None]
    f_hz = f0[None, :] / (1 + k * bands)
    kappa = np.full_like(f_hz, NOMINAL_KAPPA)
    return Tuning(vcoarse=NOMINAL_GRID.copy(), f_hz=f_hz, kappa=kappa, vmid=NOMINAL_VMID)


def nominal(ratio=28):
    """Planned loop values and the synthetic tuning table, locked at N * F_REF."""
    if not RATIO_MIN <= ratio <= RATIO_MAX:
        raise ValueError(f"ratio {ratio} outside {RATIO_MIN} to {RATIO_MAX}")
    tuning = nominal_tuning()
    band, vcoarse = lock_point(tuning, ratio * F_REF, NOMINAL_VCMID)
    params = Params(
        ratio   = ratio,
        kf      = tuning.kf(band, vcoarse),
        kc      = tuning.kc(band, vcoarse),
        icp_f   = 100e-6,
        icp_c   = 8e-6,
        r1      = 22e3,
        c1      = 4.5e-12,
        c2      = 0.15e-12,
        rd      = 100e3,
        cc      = 20e-12,
        vmid    = NOMINAL_VMID,
        vcmid   = NOMINAL_VCMID,
        t_div   = 60e-12,
        v_min   = 0.0,
        v_max   = 0.7,
    )
    return params, tuning


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def loop_delay(p):
    """Sampling delay of the PFD and pumps plus the divider delay, s."""
    # The half period treats the pump current as held over the cycle. The
    # time-step plant, whose charge arrives at the reference edge, follows G
    # with t_div alone, so margins from G are about 360 * f_c * T_ref / 2
    # degrees (5 degrees at 7 MHz) on the safe side.
    return 0.5 / p.f_ref + p.t_div


def filter_impedance(p, s):
    """Zf(s) at vfine, from the pump output to ground."""
    admittance = s * p.c2 + 1 / p.rd + 1 / (p.r1 + 1 / (s * p.c1))
    return 1 / admittance


def _gain_parts(p, f_hz, delay):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    bracket = (filter_impedance(p, s) * 2 * np.pi * p.kf
               + (p.icp_c / p.icp_f) * 2 * np.pi * p.kc / (s * p.cc))
    magnitude = (p.icp_f / (2 * np.pi)) * np.abs(bracket) / (p.ratio * np.abs(s))
    td = loop_delay(p) if delay is None else delay
    phase = np.angle(bracket) - np.pi / 2 - np.imag(s) * td
    return s, bracket, magnitude, phase, td


def open_loop_gain(p, f_hz, delay=None):
    """G(j2πf) of the fine loop with the coarse path in parallel and the loop delay."""
    s, bracket, _, _, td = _gain_parts(p, f_hz, delay)
    return (p.icp_f / (2 * np.pi)) * bracket * np.exp(-s * td) / (p.ratio * s)


def bandwidth_margin(p, delay=None, f_low=1e3, f_high=None):
    """Crossover frequency (Hz) where |G| = 1 and phase margin 180° + ∠G there (degrees)."""
    import scipy.optimize

    f_high = p.f_ref if f_high is None else f_high
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 2000)
    magnitude = _gain_parts(p, grid, delay)[2]
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError(f"|G| does not cross 1 between {f_low:.3g} and {f_high:.3g} Hz")

    # Take the last downward crossing, which is the one that sets stability.
    index = int(np.nonzero(above[:-1] & ~above[1:])[0][-1])
    crossover = scipy.optimize.brentq(
        lambda f: math.log(_gain_parts(p, f, delay)[2]),
        grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
    phase = float(_gain_parts(p, crossover, delay)[3])
    return float(crossover), 180.0 + math.degrees(phase)


def geared(p):
    """The loop with the coarse pump in its pull-in gear, at the current and mismatch
    that the plant takes with gear high."""
    current = _real(p.coarse_current(1), "icp_c_gear")
    mismatch = _real(p.coarse_mismatch(1), "icp_c_gear_mismatch")
    if not current > 0:
        raise ValueError(f"geared coarse current must be positive, not {current}")
    return dataclasses.replace(p, icp_c=current, icp_c_mismatch=mismatch,
                               icp_c_gear=current, icp_c_gear_mismatch=mismatch)


def gain_polynomials(p, scale=1.0):
    """Numerator and denominator of G(s) without its delay, in s * scale."""
    poly = np.polynomial.Polynomial
    s = poly([0, 1 / scale])
    tau = p.r1 * p.c1
    zero_den = (s * p.c2 + 1 / p.rd) * (s * tau + 1) + s * p.c1
    numerator = p.icp_f * (p.kf * p.cc * s * (s * tau + 1)
                           + (p.icp_c / p.icp_f) * p.kc * zero_den)
    denominator = p.ratio * p.cc * s * s * zero_den
    return numerator, denominator


def continuous_step(p, times, error0, delay=None, pade_order=4):
    """Phase error after a step error0 (s) from 1/(1 + G), the delay as a Padé fraction."""
    import scipy.signal

    # Work in time scaled by the reference period, so that the polynomial
    # coefficients stay within a few decades of each other.
    scale = 1.0 / p.f_ref
    td = (loop_delay(p) if delay is None else delay) / scale
    poly = np.polynomial.Polynomial
    numerator, denominator = gain_polynomials(p, scale)

    # Padé fraction of exp(-x td) of equal orders
    n = pade_order
    weights = [math.factorial(2 * n - k) * math.factorial(n)
               / (math.factorial(2 * n) * math.factorial(k) * math.factorial(n - k))
               for k in range(n + 1)]
    delay_num = poly([w * (-td) ** k for k, w in enumerate(weights)])
    delay_den = poly([w * td ** k for k, w in enumerate(weights)])

    closed_num = denominator * delay_den
    closed_den = denominator * delay_den + numerator * delay_num
    top = closed_den.coef[-1]
    system = scipy.signal.lti(closed_num.coef[::-1] / top, closed_den.coef[::-1] / top)
    _, response = scipy.signal.step(system, T=np.asarray(times, dtype=float) / scale)
    return error0 * response


# ------------------------------------------------------------------------------
# Time-step model
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    """Analog controls from the logic for one reference cycle."""

    band: int
    ratio: int
    preset: int = 0
    hold: int = 0
    pfd_en: int = 1
    pump_en: int = 1
    coarse_en: int = 1
    ring_en: int = 1
    div_rst: int = 0
    bias_en: int = 1
    gear: int = 0


@dataclass
class Cycle:
    """What one reference cycle produced."""

    div_edges: list
    error: float | None
    slip: bool
    f_hz: float


def _phi1(z):
    """(e^z - 1) / z, elementwise."""
    small = np.abs(z) < 1e-4
    safe = np.where(small, 1.0, z)
    return np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)


def _phi2(z):
    """(e^z - 1 - z) / z^2, elementwise."""
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    return np.where(small, 0.5 + z / 6 + z * z / 24 + z ** 3 / 120,
                    (np.expm1(safe) - safe) / (safe * safe))


class FineFilter:
    """Exact solution of the fine filter: vfine on C2, R1 to vzero on C1, rd to vmid.

    The propagator exp(A t) is built from the eigenvalues of A, real and never
    positive for an RC network, rather than by scipy.linalg.expm, whose threaded
    LAPACK calls took milliseconds each on a loaded machine.
    """

    def __init__(self, p, rd):
        self.c2 = p.c2
        self.source = p.vmid / rd
        conductance = 1 / rd
        g1 = 1 / p.r1
        nodal = np.array([[-(conductance + g1), g1], [g1, -g1]])
        root = np.sqrt([p.c2, p.c1])
        self.rates, vectors = np.linalg.eigh(nodal / np.outer(root, root))
        self.left = vectors / root[:, None]
        self.right = vectors.T * root[None, :]

    def advance(self, vfine, vzero, current, duration):
        """vfine, vzero and the integral of vfine after duration with current into vfine."""
        forcing = self.right @ np.array([(self.source + current) / self.c2, 0.0])
        start = self.right @ np.array([vfine, vzero])
        z = self.rates * duration
        first = duration * _phi1(z)
        state = self.left @ (np.exp(z) * start + first * forcing)
        integral = self.left[0] @ (first * start + duration ** 2 * _phi2(z) * forcing)
        return float(state[0]), float(state[1]), float(integral)


@dataclass
class _Pump:
    current: float
    mismatch: float
    t_zero: float
    up_until: float = -math.inf
    down_until: float = -math.inf

    def output(self, time, up, down, enabled):
        if not enabled:
            return 0.0
        up_on = up or time < self.up_until
        down_on = down or time < self.down_until
        return (self.current * (1 + self.mismatch / 2) * up_on
                - self.current * (1 - self.mismatch / 2) * down_on)

    def release(self, time):
        # The zero-charge offset is modelled as a skew between the two
        # switches: the down switch stays on t_zero longer when it is positive,
        # the up switch -t_zero longer when it is negative.
        self.up_until = time + max(-self.t_zero, 0.0)
        self.down_until = time + max(self.t_zero, 0.0)

    def tails(self, time):
        return [t for t in (self.up_until, self.down_until) if t > time]


class Plant:
    """Ring, divider, PFD, pumps and filter advanced one reference cycle at a time.

    The pump currents are applied as rectangular pulses over their own
    intervals, and the filter, the coarse node and the ring phase are advanced
    exactly between the PFD and divider events.
    """

    def __init__(self, p, tuning, band, vcoarse, vfine, vzero=None, error=0.0):
        if int(band) != band or not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        if not p.c2 > 0 or not p.c1 > 0 or not p.cc > 0 or not p.r1 > 0:
            raise ValueError("time-step model needs positive R1, C1, C2 and Cc")
        if not RATIO_MIN <= p.ratio <= RATIO_MAX:
            raise ValueError(f"ratio {p.ratio} outside {RATIO_MIN} to {RATIO_MAX}")
        self.p = p
        self.tuning = tuning
        self.band = int(band)
        self.vcoarse = float(vcoarse)
        self.vfine = float(vfine)
        self.vzero = float(vfine if vzero is None else vzero)
        self.time = 0.0
        self.period = 1.0 / p.f_ref

        self._network = FineFilter(p, p.rd)
        self._held = FineFilter(p, p.rd_hold)
        self._controls = Controls(band=self.band, ratio=p.ratio)
        self._fine = _Pump(p.icp_f, p.icp_f_mismatch, p.t_zero_f)
        self._coarse = _Pump(p.icp_c, p.icp_c_mismatch, p.t_zero_c)
        self._up = None          # rise time of the PFD's up output, or None when low
        self._down = None
        self._reset_at = None
        self._edges = []         # divider output edges still to reach the PFD
        self._slip = False
        self._error = None
        self._phase_gained = 0.0

        # Initial divider phase: its next edge reaches the PFD at `error`
        # after the first reference edge, the ring running at its present rate.
        # A divider that is early starts the model at its own edge, so that the
        # down pulse before the first reference edge is counted.
        rate = self._rate()
        if error >= p.t_div:
            self._to_edge = rate * (error - p.t_div)
        else:
            self._to_edge = max(p.ratio - rate * (p.t_div - max(error, 0.0)), 0.0)
            self._edges.append(error)
        if error < 0:
            self.time = error
            self._advance_until(0.0, self._controls)
        self._error = None
        self._slip = False

    # Ring rate ---------------------------------------------------------------

    def _rate(self):
        return self.tuning.frequency(self.band, self.vcoarse, self.vfine)

    # Filter and coarse node --------------------------------------------------

    def _fine_after(self, duration, current, controls):
        """vfine, vzero and the integral of vfine - vmid of the ring after duration."""
        p = self.p
        if controls.preset:
            vzero = p.vmid + (self.vzero - p.vmid) * math.exp(-duration / (p.r1 * p.c1))
            return p.vmid, vzero, (p.vmid - self.tuning.vmid) * duration
        network = self._held if controls.hold else self._network
        vfine, vzero, integral = network.advance(self.vfine, self.vzero,
                                                 current + p.leak_fine, duration)
        return vfine, vzero, integral - self.tuning.vmid * duration

    def _coarse_slope(self, current, controls):
        p = self.p
        if controls.preset and p.r_preset_coarse == 0:
            return 0.0
        slope = (current + p.leak_coarse) / p.cc
        if controls.preset:
            slope -= (self.vcoarse - p.vcmid) / (p.r_preset_coarse * p.cc)
        return slope

    def _coarse_after(self, duration, current, controls):
        p = self.p
        if controls.preset:
            if p.r_preset_coarse == 0:
                return p.vcmid
            tau = p.r_preset_coarse * p.cc
            final = p.vcmid + (current + p.leak_coarse) * p.r_preset_coarse
            return final + (self.vcoarse - final) * math.exp(-duration / tau)
        return self.vcoarse + (current + p.leak_coarse) * duration / p.cc

    # One stretch with constant pump currents ---------------------------------

    def _stretch(self, duration, fine, coarse, controls, running):
        """Filter state, ring phase gained (cycles) and ring rate at the end of duration."""
        vfine, vzero, integral = self._fine_after(duration, fine, controls)
        if not running:
            return (vfine, vzero), 0.0, 0.0
        centre = self.tuning.centre(self.band, self.vcoarse)
        if centre <= 0:
            return (vfine, vzero), 0.0, 0.0

        # vcoarse moves little within a stretch, so its effect on the rate is
        # taken to first order through the table's slope.
        share = self.tuning.share(self.band, self.vcoarse)
        slope = self.tuning.kc(self.band, self.vcoarse) * self._coarse_slope(coarse, controls)
        phase = centre * (duration + share * integral) + slope * duration ** 2 / 2
        rate = centre * (1 + share * (vfine - self.tuning.vmid)) + slope * duration
        return (vfine, vzero), phase, rate

    def _crossing(self, duration, fine, coarse, controls, target):
        """Time within the stretch at which the ring phase gained reaches target."""
        low, high = 0.0, duration
        guess = min(duration, target / max(self._rate(), 1.0))
        for _ in range(60):
            _, phase, rate = self._stretch(guess, fine, coarse, controls, True)
            if phase < target:
                low = guess
            else:
                high = guess
            following = guess - (phase - target) / rate if rate > 0 else math.inf
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - guess) < 1e-17 or high - low < 1e-17:
                return following
            guess = following
        raise RuntimeError("divider edge search did not converge")

    # PFD ---------------------------------------------------------------------

    def _pair(self, time):
        self._error = self._down - self._up
        if abs(self._error) > self.p.slip_window:
            self._slip = True
        self._reset_at = time + self.p.t_overlap

    def _reference_edge(self, time):
        if self._up is not None:
            self._slip = True
            return
        self._up = time
        if self._down is not None and self._reset_at is None:
            self._pair(time)

    def _divider_edge(self, time):
        if self._down is not None:
            self._slip = True
            return
        self._down = time
        if self._up is not None and self._reset_at is None:
            self._pair(time)

    def _clear_pfd(self):
        self._up = self._down = self._reset_at = None

    # Event loop --------------------------------------------------------------

    def _events(self, time, end, controls, edges):
        """Handle the divider edges, PFD reset and pump tails due at time."""
        due = [edge for edge in self._edges if edge <= time]
        self._edges = [edge for edge in self._edges if edge > time]
        for edge in due:
            if edge < end and edges is not None:
                edges.append(edge)
            if controls.pfd_en and controls.bias_en:
                self._divider_edge(edge)
        if self._reset_at is not None and self._reset_at <= time:
            self._clear_pfd()
            self._fine.release(time)
            self._coarse.release(time)

    def _advance_until(self, end, controls, edges=None):
        running = bool(controls.ring_en and controls.bias_en)
        pumps_on = bool(controls.bias_en and controls.pfd_en)
        while True:
            self._events(self.time, end, controls, edges)
            if self.time >= end:
                return

            up, down = self._up is not None, self._down is not None
            fine = self._fine.output(self.time, up, down, pumps_on and controls.pump_en)
            coarse = self._coarse.output(self.time, up, down, pumps_on and controls.coarse_en)

            following = [end] + [edge for edge in self._edges if edge > self.time]
            following += self._fine.tails(self.time) + self._coarse.tails(self.time)
            if self._reset_at is not None:
                following.append(self._reset_at)
            duration = min(following) - self.time

            if controls.preset:
                self.vfine = self.p.vmid
                if self.p.r_preset_coarse == 0:
                    self.vcoarse = self.p.vcmid
            state, phase, _ = self._stretch(duration, fine, coarse, controls, running)

            # Stop at a divider count within the stretch and queue its edge.
            counting = running and self._to_edge is not None
            if counting and phase >= self._to_edge:
                duration = self._crossing(duration, fine, coarse, controls, self._to_edge)
                state, phase, _ = self._stretch(duration, fine, coarse, controls, running)
                self._edges.append(self.time + duration + self.p.t_div)
                self._to_edge = float(controls.ratio)
            elif counting:
                self._to_edge -= phase

            # A pump cannot drive its node past the supply, so the charge that
            # would take it there is dropped.
            self.vfine = min(max(state[0], self.p.v_min), self.p.v_max)
            self.vzero = min(max(state[1], self.p.v_min), self.p.v_max)
            vcoarse = self._coarse_after(duration, coarse, controls)
            self.vcoarse = min(max(vcoarse, self.p.v_min), self.p.v_max)
            self.time += duration
            self._phase_gained += phase

    # One reference cycle ----------------------------------------------------

    def step(self, controls):
        if int(controls.band) != controls.band or not 0 <= controls.band < BANDS:
            raise ValueError(f"band {controls.band} outside 0 to {BANDS - 1}")
        if not RATIO_MIN <= controls.ratio <= RATIO_MAX:
            raise ValueError(f"ratio {controls.ratio} outside {RATIO_MIN} to {RATIO_MAX}")
        previous = self._controls
        start = self.time
        end = start + self.period
        self.band = int(controls.band)
        self._error = None
        self._slip = False
        self._phase_gained = 0.0
        edges = []

        # Events due on the reference edge itself belong to this cycle.
        self._events(start, end, previous, edges)

        # The logic changes its outputs just after the reference edge, so the
        # edge that enables the PFD is not compared, and a divider released on
        # it starts its count from there.
        active = controls.pfd_en and controls.bias_en
        if active and previous.pfd_en and previous.bias_en:
            self._reference_edge(start)
        if not active:
            self._clear_pfd()
        if controls.div_rst:
            self._to_edge = None
            self._edges = []
        elif previous.div_rst or self._to_edge is None:
            self._to_edge = float(controls.ratio)

        self._controls = controls
        self._coarse.current = self.p.coarse_current(controls.gear)
        self._coarse.mismatch = self.p.coarse_mismatch(controls.gear)
        self._advance_until(end, controls, edges)
        self.time = end

        error = self._error if active else None
        return Cycle(div_edges=[edge - start for edge in edges], error=error,
                     slip=bool(self._slip and active), f_hz=self._phase_gained / self.period)


def step_response(p, tuning, band, vcoarse, vfine, error0, cycles):
    """Phase error per cycle after the loop closes with an initial error error0 (s)."""
    plant = Plant(p, tuning, band, vcoarse, vfine, error=error0)
    controls = Controls(band=band, ratio=p.ratio)
    errors = np.full(cycles, np.nan)
    for index in range(cycles):
        error = plant.step(controls).error
        if error is not None:
            errors[index] = error
    return errors


def settle_cycles(errors, tolerance=10e-12):
    """First cycle after which |error| stays within tolerance."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if magnitude.ndim != 1 or len(magnitude) == 0:
        raise ValueError("errors must be a non-empty 1-D sequence")
    outside = np.nonzero(~(magnitude <= tolerance))[0]
    if len(outside) and outside[-1] == len(magnitude) - 1:
        raise ValueError("phase error is still outside the tolerance at the end of the record")
    return int(outside[-1] + 1) if len(outside) else 0


def settle_time_cycles(errors, tolerance=10e-12):
    """Settling time in cycles, interpolated where |error| last crosses the tolerance."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    first = settle_cycles(magnitude, tolerance)
    if first == 0:
        return 0.0
    before, after = magnitude[first - 1], magnitude[first]
    if not np.isfinite(before):
        return float(first)
    return float(first - 1 + (before - tolerance) / (before - after))


def largest_difference_pct(model_errors, transistor_errors):
    """Largest difference between two step responses, as a share of the transistor
    response's largest error.

    The largest error stands for the step, so that a step which starts from zero
    phase error and a frequency offset is judged against its peak.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    common = min(len(model_errors), len(transistor_errors))
    if model_errors.ndim != 1 or transistor_errors.ndim != 1 or common < 2:
        raise ValueError(f"{common} common cycles, need at least 2")
    difference = np.abs(model_errors[:common] - transistor_errors[:common])
    if not np.all(np.isfinite(difference)):
        raise ValueError("missing phase error within the common cycles")
    peak = float(np.max(np.abs(transistor_errors[:common])))
    if not peak > 0:
        raise ValueError("transistor response holds no phase error to compare against")
    return float(difference.max() / peak * 100)


def agreement(model_errors, transistor_errors, tolerance=10e-12):
    """Model against transistor step response: largest difference and settling time."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    model_error_pct = largest_difference_pct(model_errors, transistor_errors)
    model_settle = settle_time_cycles(model_errors, tolerance)
    transistor_settle = settle_time_cycles(transistor_errors, tolerance)
    if transistor_settle <= 0:
        raise ValueError("transistor response starts within the tolerance")
    return {"model_error_pct": model_error_pct,
            "settle_diff_pct": (model_settle - transistor_settle) / transistor_settle * 100}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

PHASE_SOURCES = ("reference", "refbuf", "divider")
SOURCES       = PHASE_SOURCES + ("pump_fine", "pump_coarse", "vfine", "ring")


def path_gains(p, f_hz):
    """G_f and G_c, the fine and coarse paths of the open-loop gain, with the loop delay."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    common = np.exp(-s * loop_delay(p)) / (p.ratio * s)
    fine = (p.icp_f / (2 * np.pi)) * filter_impedance(p, s) * 2 * np.pi * p.kf * common
    coarse = (p.icp_c / (2 * np.pi)) * 2 * np.pi * p.kc / (s * p.cc) * common
    return fine, coarse


def noise_transfers(p, f_hz):
    """|transfer|^2 from each source to the output phase.

    Each pump reaches the output through its own path, the fine pump's through the
    filter and Kf and the coarse pump's through Cc and Kc.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    fine, coarse = path_gains(p, f_hz)
    gain = fine + coarse
    closed = np.abs(p.ratio * gain / (1 + gain)) ** 2
    error = np.abs(1 / (1 + gain)) ** 2
    transfers = {name: closed for name in PHASE_SOURCES}
    transfers["pump_fine"] = np.abs(p.ratio * fine / (1 + gain)) ** 2 * (2 * np.pi / p.icp_f) ** 2
    transfers["pump_coarse"] = (np.abs(p.ratio * coarse / (1 + gain)) ** 2
                                * (2 * np.pi / p.icp_c) ** 2)
    transfers["vfine"] = error * (2 * np.pi * p.kf / (2 * np.pi * f_hz)) ** 2
    transfers["ring"] = error
    return transfers


def output_phase_noise(p, f_hz, sources):
    """Output phase noise S_out (rad^2/Hz, one-sided) of each source, shaped by the loop."""
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.ndim != 1 or len(f_hz) == 0 or np.any(f_hz <= 0) or not np.all(np.isfinite(f_hz)):
        raise ValueError("frequency grid must be a 1-D array of positive numbers")
    unknown = sorted(set(sources) - set(SOURCES))
    if unknown:
        raise ValueError(f"unknown noise source '{unknown[0]}'")
    missing = [name for name in SOURCES if name not in sources]
    if missing:
        raise ValueError(f"no density for noise source '{missing[0]}'")
    transfers = noise_transfers(p, f_hz)
    shaped = {}
    for name, density in sources.items():
        density = np.asarray(density, dtype=float)
        if density.shape != f_hz.shape:
            raise ValueError(f"source '{name}' has shape {density.shape}, grid {f_hz.shape}")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"source '{name}' holds a negative or non-finite density")
        shaped[name] = transfers[name] * density
    return shaped


def write_phase_noise(path, f_hz, shaped):
    """phase_noise.csv: f_hz, S_out of each source (rad^2/Hz) and their total."""
    import csv

    names = list(shaped)
    total = sum(np.asarray(shaped[name], dtype=float) for name in names)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz"] + names + ["total"])
        for index, f in enumerate(f_hz):
            writer.writerow([f"{f:.6e}"] + [f"{shaped[name][index]:.6e}" for name in names]
                            + [f"{total[index]:.6e}"])


def _power_law_integral(f0, f1, s0, s1):
    """Integral of a density that runs as a power of f between two points."""
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    slope = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(slope + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)


def _log_interpolate(f_hz, s_out, f):
    index = int(np.searchsorted(f_hz, f)) - 1
    index = min(max(index, 0), len(f_hz) - 2)
    f0, f1, s0, s1 = f_hz[index], f_hz[index + 1], s_out[index], s_out[index + 1]
    if s0 <= 0 or s1 <= 0:
        return float(s0 + (s1 - s0) * (f - f0) / (f1 - f0))
    return float(s0 * (s1 / s0) ** (math.log(f / f0) / math.log(f1 / f0)))


def integrated_jitter(f_hz, s_out, f_out, f_low=10e3, f_high=125e6):
    """RMS jitter (s) of a one-sided phase-noise density integrated from f_low to f_high."""
    f_hz = np.asarray(f_hz, dtype=float)
    s_out = np.asarray(s_out, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != s_out.shape or len(f_hz) < 2:
        raise ValueError("frequency grid and density must be 1-D arrays of equal length")
    if not np.all(np.isfinite(f_hz)) or not np.all(np.isfinite(s_out)) or np.any(s_out < 0):
        raise ValueError("density must be finite and non-negative")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise ValueError("frequency grid must be positive and strictly ascending")
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")
    if f_hz[0] > f_low * (1 + 1e-9) or f_hz[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"grid {f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz does not cover "
                         f"{f_low:.3g} to {f_high:.3g} Hz")
    if not f_out > 0:
        raise ValueError(f"output frequency must be positive, not {f_out}")

    # Integrate each grid interval as a power law, which is exact for the
    # 1/f^n slopes of phase noise.
    inside = (f_hz > f_low) & (f_hz < f_high)
    points = np.concatenate(([f_low], f_hz[inside], [f_high]))
    values = np.concatenate(([_log_interpolate(f_hz, s_out, f_low)], s_out[inside],
                             [_log_interpolate(f_hz, s_out, f_high)]))
    total = sum(_power_law_integral(points[i], points[i + 1], values[i], values[i + 1])
                for i in range(len(points) - 1))
    return math.sqrt(total) / (2 * np.pi * f_out)
