# ----------------------------------------------------------------------------
# shutcal_model.py: offset, trim, calibration and yield model
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

BITS      = 7
VOTES     = 5
START     = 64
LIMIT_MV  = 1.5
DRAWS     = 2000
SEED      = 20261226
PRUNE     = 1e-12       # search paths less likely than this are dropped

# ----------------------------------------------------------------------------
# kit mismatch, per instance: sigma = A / sqrt(m W L), W and L in um
# ----------------------------------------------------------------------------
# sg13g2_moslv_mismatch.lib and the sg13_lv_nmos/pmos wrappers of
# sg13g2_moslv_mod_mismatch.lib (delvto, factuo, w and l)
AVT_MV_UM    = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}
ABETA_PCT_UM = {"sg13_lv_nmos": 0.5, "sg13_lv_pmos": 0.33}
AVT_N_MV_UM  = AVT_MV_UM["sg13_lv_nmos"]
DW_UM        = 0.004        # one width error an instance, not scaled
DL_UM        = 0.002        # one length error an instance, not scaled

# ----------------------------------------------------------------------------
# devices that carry the raw offset
# ----------------------------------------------------------------------------
# name, model, gate, channel ends; tail and ptail are the nodes on which the
# pair's and the PMOS cross pair's sources meet
DEVICES = (
    ("input.xm1", "sg13_lv_nmos", "xp",  ("dip", "tail")),     # input pair
    ("input.xm2", "sg13_lv_nmos", "xn",  ("din", "tail")),
    ("input.xm0", "sg13_lv_nmos", "ck",  ("tail", "vss")),     # stage-1 tail
    ("input.xm3", "sg13_lv_pmos", "ck",  ("dip", "vdd")),      # precharge
    ("input.xm4", "sg13_lv_pmos", "ck",  ("din", "vdd")),
    ("latch.xm0", "sg13_lv_pmos", "ckb", ("ptail", "vdd")),    # latch tail
    ("latch.xm1", "sg13_lv_pmos", "on",  ("op", "ptail")),     # cross pair, PMOS
    ("latch.xm2", "sg13_lv_pmos", "op",  ("on", "ptail")),
    ("latch.xm3", "sg13_lv_nmos", "on",  ("op", "vss")),       # cross pair, NMOS
    ("latch.xm4", "sg13_lv_nmos", "op",  ("on", "vss")),
    ("latch.xm5", "sg13_lv_nmos", "dip", ("op", "vss")),       # latch inputs
    ("latch.xm6", "sg13_lv_nmos", "din", ("on", "vss")),
)


def device_sigmas(kind, instances):
    """(sigma dVth mV, sigma dbeta/beta) of one device drawn as instances (w, l, m).

    Each instance has its own draws: the threshold and current factor average
    over the total area, the W and L errors over the instances, weighted by W/L.
    """
    if kind not in AVT_MV_UM or not instances:
        raise ValueError(f"no mismatch for {kind} with {len(instances)} instances")
    area = sum(m * w * l for w, l, m in instances)
    weight = np.array([m * w / l for w, l, m in instances])
    error = np.array([np.hypot(DW_UM / w, DL_UM / l) for w, l, _ in instances])
    svt = AVT_MV_UM[kind] / np.sqrt(area)
    sfac = ABETA_PCT_UM[kind] / 100 / np.sqrt(area)
    sgeo = np.sqrt(np.sum((weight * error) ** 2)) / weight.sum()
    return float(svt), float(np.hypot(sfac, sgeo))


@dataclasses.dataclass(frozen=True)
class Term:
    """One device's share of the raw offset: its sensitivities and the kit's sigmas."""
    name:        str
    vt:          float      # trip shift per gate shift, mV/mV
    sigma_vt_mv: float
    beta_mv:     float      # trip shift per relative current factor change, mV
    sigma_beta:  float

    def sigma_mv(self):
        return float(np.hypot(self.vt * self.sigma_vt_mv, self.beta_mv * self.sigma_beta))


@dataclasses.dataclass
class Params:
    """The figures of one corner; every voltage in mV."""
    terms:          tuple   # Term of each device that carries the raw offset
    weights_mv:     tuple   # nominal bit weights w0 .. w6
    fingers:        tuple   # unit fingers a side, bits 0 .. 6
    unit_sigma:     float   # relative sigma of one finger's switched charge
    shift_mv:       float   # calibration shift, one unit on din (nominal)
    sigma_n_mv:     float   # input-referred decision noise
    mode_mv:        float   # calibration-mode trip minus (normal trip - shift)
    offset_mv:      float = 0.0     # V_trip(64) with nominal devices
    low_scale:      float = 1.0     # bits 0 to 5 with bit 6 off: their weights times this
    mode_sigma_mv:  float = 0.0     # random part of the mode term


@dataclasses.dataclass
class Sample:
    raw_mv:     float       # V_trip(64), normal mode
    weights_mv: np.ndarray  # w0 .. w6 of this sample
    shift_mv:   float       # this sample's calibration unit
    mode_mv:    float
    low_scale:  float = 1.0


@dataclasses.dataclass
class Samples:
    raw_mv:     np.ndarray  # (n,)
    weights_mv: np.ndarray  # (n, 7)
    shift_mv:   np.ndarray  # (n,)
    mode_mv:    np.ndarray  # (n,)
    low_scale:  float = 1.0

    def __len__(self):
        return len(self.raw_mv)

    def __getitem__(self, i):
        return Sample(float(self.raw_mv[i]), self.weights_mv[i],
                      float(self.shift_mv[i]), float(self.mode_mv[i]), self.low_scale)


def design_params():
    """Design values, for benches that run no transistors."""
    step = 26.0 / 64                                  # trim range budget: 26 mV at slow_cold over 64 steps
    svt, sbeta = device_sigmas("sg13_lv_nmos", [(4.0, 0.3, 1)])     # raw offset budget: pair W L 1.2 um2
    latch = 8.0 / np.sqrt(2)                          # raw offset budget: 8 mV at the latch input, both devices
    return Params(
        terms          = (Term("input.xm1", -1.0, svt, -28.0, sbeta),   # trim range budget: I/gm 28 mV
                          Term("input.xm2", 1.0, svt, 28.0, sbeta),
                          Term("latch.xm5", -0.25, latch, 0.0, 0.0),    # raw offset budget: G1 = 4
                          Term("latch.xm6", 0.25, latch, 0.0, 0.0)),
        weights_mv     = tuple(step * 2 ** i for i in range(BITS)),
        fingers        = tuple(2 ** i for i in range(BITS)),
        unit_sigma     = 0.03,                        # unit finger 0.18/0.2 um: kit W and L errors, rounded up
        shift_mv       = step / 2,                    # half a step
        sigma_n_mv     = 0.4,                         # noise budget
        mode_mv        = 0.3,                         # residual budget: mode term
    )


# ----------------------------------------------------------------------------
# raw offset and trim, one draw a sample
# ----------------------------------------------------------------------------
def trim_sigma(p):
    """sigma of the trim array's charge imbalance at code 64, mV."""
    nominal = np.asarray(p.weights_mv, float)
    units = [nominal[i] / (2 * p.fingers[i]) for i in range(BITS)]
    return float(p.unit_sigma * np.sqrt(sum(u ** 2 * n for u, n in zip(units, p.fingers))))


def raw_sigma(p):
    """sigma of V_trip(64): every device term and the trim imbalance, in quadrature."""
    return float(np.sqrt(sum(t.sigma_mv() ** 2 for t in p.terms) + trim_sigma(p) ** 2))


def draw(p, n=DRAWS, seed=SEED):
    rng = np.random.default_rng(seed)

    # V_trip(64) = offset + sum over devices of s_vt dVth + s_beta dbeta/beta + trim imbalance
    raw = np.full(n, p.offset_mv)
    for t in p.terms:
        dvth = rng.normal(0.0, t.sigma_vt_mv, n)
        dbeta = rng.normal(0.0, t.sigma_beta, n)
        raw = raw + t.vt * dvth + t.beta_mv * dbeta

    # trim: fingers[i] a side for bit i, one charge error a finger
    nominal = np.asarray(p.weights_mv, float)
    weights = np.empty((n, BITS))
    imbalance = np.zeros(n)
    for i in range(BITS):
        unit = nominal[i] / (2 * p.fingers[i])
        dip = rng.normal(0.0, p.unit_sigma, (n, p.fingers[i]))
        din = rng.normal(0.0, p.unit_sigma, (n, p.fingers[i]))
        weights[:, i] = nominal[i] + unit * (dip.sum(1) + din.sum(1))
        # code 64: bit 6 on dip, bits 0 to 5 on din
        imbalance += unit * (dip.sum(1) if i == BITS - 1 else -din.sum(1))
    raw = raw + imbalance
    shift = p.shift_mv * (1 + rng.normal(0.0, p.unit_sigma, n))
    mode = p.mode_mv + rng.normal(0.0, p.mode_sigma_mv, n) if p.mode_sigma_mv else np.full(n, p.mode_mv)
    return Samples(raw, weights, shift, mode, p.low_scale)


def transfer(weights_mv, code, low_scale=1.0):
    """T(code) = V_trip(code) - V_trip(64).

    Below code 64 bits 0 to 5 take low_scale times their weight: the weights are
    measured about code 64, and the scale puts T(63) where it was measured.
    """
    lower = np.dot([(code >> i) & 1 for i in range(BITS - 1)], weights_mv[:-1])
    if code >> (BITS - 1):
        return float(lower)
    return float(low_scale * lower - weights_mv[-1])


def trip(sample, code):
    """Normal-mode trip point at the pins."""
    return sample.raw_mv + transfer(sample.weights_mv, code, sample.low_scale)


def trip_cal(sample, code):
    """Calibration-mode trip point, on vcmp - vcmn."""
    return trip(sample, code) - sample.shift_mv + sample.mode_mv


# ----------------------------------------------------------------------------
# columns beyond the trim range
# ----------------------------------------------------------------------------
def beyond_range_ppm(mean_mv, sigma_mv, range_pos_mv, range_neg_mv):
    """(above, below) in ppm: shares of a normal raw offset that no code cancels.

    Code 0 moves the trip point down by range_neg, so a raw offset above it
    stays positive; code 127 moves it up by range_pos, so one below -range_pos
    stays negative.
    """
    values = (mean_mv, sigma_mv, range_pos_mv, range_neg_mv)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"mean, sigma and ranges must be numbers: {values}")
    if not (sigma_mv > 0 and range_pos_mv > 0 and range_neg_mv > 0):
        raise ValueError(f"sigma {sigma_mv} mV, ranges +{range_pos_mv}/-{range_neg_mv} mV")
    above = 0.5 * math.erfc((range_neg_mv - mean_mv) / (math.sqrt(2) * sigma_mv))
    below = 0.5 * math.erfc((range_pos_mv + mean_mv) / (math.sqrt(2) * sigma_mv))
    return 1e6 * above, 1e6 * below


# ----------------------------------------------------------------------------
# calibration: rtl/shutcal_cal.sv
# ----------------------------------------------------------------------------
def vote(noise_mv, trip_mv):
    """The comparator's decision: 1 when the input lies above the trip point."""
    return 1 if noise_mv > trip_mv else 0


def sar(trip_cal_mv, vote_noise_mv, votes=VOTES):
    """Code of the search from 64, MSB first; a majority of 1 keeps the bit."""
    noise = list(vote_noise_mv)
    if len(noise) != BITS * votes:
        raise ValueError(f"{len(noise)} noise values for {BITS * votes} votes")
    code, k = START, 0
    for b in reversed(range(BITS)):
        code |= 1 << b
        ones = 0
        for _ in range(votes):
            ones += vote(noise[k], trip_cal_mv(code))
            k += 1
        if 2 * ones < votes:
            code &= ~(1 << b)
    return code


def votes_from_edges(noise_by_edge, first_write_edge, votes=VOTES):
    """Vote-order noise from one value a clock edge.

    A code written at edge w is judged by the decisions of edges w+1 .. w+votes
    and the next code is written at w+votes+2.
    """
    out = []
    for i in range(BITS):
        w = first_write_edge + i * (votes + 2)
        if w + votes >= len(noise_by_edge):
            raise ValueError(f"noise sequence ends before edge {w + votes}")
        out += list(noise_by_edge[w + 1:w + votes + 1])
    return out


def calibrate(sample, p, rng):
    """(code, residual mV) of one sample with fresh noise on every vote."""
    noise = rng.normal(0.0, p.sigma_n_mv, BITS * VOTES) if p.sigma_n_mv else np.zeros(BITS * VOTES)
    code = sar(lambda c: trip_cal(sample, c), noise)
    return code, trip(sample, code)


# ----------------------------------------------------------------------------
# yield
# ----------------------------------------------------------------------------
def calibrate_all(samples, p, seed=SEED, run=1):
    """Codes and residuals of every sample, with seeded vote noise; run 2 is a
    recalibration of the same samples with vote noise of its own."""
    rng = np.random.default_rng(seed + run)
    codes = np.empty(len(samples), int)
    residuals = np.empty(len(samples))
    for i in range(len(samples)):
        codes[i], residuals[i] = calibrate(samples[i], p, rng)
    return codes, residuals


def yield_pct(residuals):
    """Share of samples with |residual| within the limit, %; a NaN counts as a failure."""
    residuals = np.asarray(residuals, float)
    if residuals.size == 0:
        raise ValueError("no samples")
    return 100.0 * float(np.mean(np.abs(residuals) <= LIMIT_MV))


def run(p, n=DRAWS, seed=SEED):
    samples = draw(p, n, seed)
    codes, residuals = calibrate_all(samples, p, seed)
    return samples, codes, residuals, yield_pct(residuals)


# ----------------------------------------------------------------------------
# recalibration: the same draws calibrated twice
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Recalibration:
    draws:                int
    differ:               int       # draws whose two codes differ
    differ_pct:           float
    change_rms_mv:        float     # r2 - r1, over every draw
    change_rms_differ_mv: float     # over the draws that differ; NaN when none
    change_max_mv:        float     # largest |r2 - r1|
    code_change_max:      int
    column_noise_mv:      float     # rms over the draws of the offset sigma, a calibration every frame


def recalibration(codes, residuals, codes_again, residuals_again):
    """Two calibrations of the same draws compared.

    A draw's residual follows from its code alone, so the residuals must agree
    wherever the codes do; otherwise the two runs are not of the same draws.
    Calibrated afresh every frame, a column's offset has the variance
    E[(r2 - r1)^2] / 2.
    """
    codes, codes_again = np.asarray(codes), np.asarray(codes_again)
    first, second = np.asarray(residuals, float), np.asarray(residuals_again, float)
    n = len(codes)
    if n == 0 or not len(codes_again) == len(first) == len(second) == n:
        raise ValueError(f"{n}, {len(codes_again)} codes and {len(first)}, {len(second)} residuals")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a residual is not a number")
    for c in (codes, codes_again):
        if not np.issubdtype(c.dtype, np.integer) or c.min() < 0 or c.max() >= 2 ** BITS:
            raise ValueError(f"codes outside 0 .. {2 ** BITS - 1}: {c.min()} .. {c.max()}")

    change = second - first
    differ = codes != codes_again
    if np.any(np.abs(change[~differ]) > 1e-9):
        raise ValueError("residuals differ at the same code: not the same draws")

    rms = float(np.sqrt(np.mean(change ** 2)))
    return Recalibration(
        draws                = n,
        differ               = int(differ.sum()),
        differ_pct           = 100.0 * float(differ.mean()),
        change_rms_mv        = rms,
        change_rms_differ_mv = float(np.sqrt(np.mean(change[differ] ** 2))) if differ.any() else float("nan"),
        change_max_mv        = float(np.max(np.abs(change))),
        code_change_max      = int(np.max(np.abs(codes_again - codes))),
        column_noise_mv      = rms / np.sqrt(2),
    )


# ----------------------------------------------------------------------------
# recalibration: expected over the vote noise
# ----------------------------------------------------------------------------
def keep_probability(trip_mv, sigma_mv, votes=VOTES):
    """P(a bit is kept): a vote is 1 with P(noise > trip), and a majority keeps it."""
    if not (sigma_mv >= 0 and math.isfinite(sigma_mv) and math.isfinite(trip_mv)):
        raise ValueError(f"trip {trip_mv} mV, noise {sigma_mv} mV")
    if sigma_mv == 0:
        return float(vote(0.0, trip_mv))
    one = 0.5 * math.erfc(trip_mv / (math.sqrt(2) * sigma_mv))
    return sum(math.comb(votes, k) * one ** k * (1 - one) ** (votes - k)
               for k in range((votes + 1) // 2, votes + 1))


def code_probabilities(sample, p):
    """{code: probability} of the search's final code, over the vote noise."""
    paths = {START: 1.0}
    for b in reversed(range(BITS)):
        branches = {}
        for code, prob in paths.items():
            trial = code | 1 << b
            keep = keep_probability(trip_cal(sample, trial), p.sigma_n_mv)
            for c, q in ((trial, keep), (trial & ~(1 << b), 1 - keep)):
                if prob * q > PRUNE:
                    branches[c] = branches.get(c, 0.0) + prob * q
        paths = branches
    return paths


def expected_recalibration(samples, p):
    """For each draw: P(two calibrations differ), mean and variance of its residual.

    P(differ) = 1 - sum P(c)^2. The mean is the column's offset averaged over many
    calibrations, the variance its frame-to-frame part.
    """
    differ, mean, var = (np.empty(len(samples)) for _ in range(3))
    for i in range(len(samples)):
        probs = code_probabilities(samples[i], p)
        prob = np.array(list(probs.values()))
        residual = np.array([trip(samples[i], c) for c in probs])
        differ[i] = 1 - np.sum(prob ** 2)
        mean[i] = np.dot(prob, residual) / prob.sum()
        var[i] = np.dot(prob, (residual - mean[i]) ** 2) / prob.sum()
    return differ, mean, var
