# Behavioural SAR loop and static linearity
from dataclasses import dataclass

import numpy as np


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    """Worst DNL and INL of one converter, signed, with the codes where they occur."""
    dnl: float
    dnl_code: int
    inl: float
    inl_code: int
    lsb: float

    @property
    def dnl_lsb(self):
        return abs(self.dnl)

    @property
    def inl_lsb(self):
        return abs(self.inl)


def _check(weights, gain):
    weights = np.asarray(weights, float)
    gain = np.asarray(gain, float)
    if weights.ndim < 1 or weights.shape[-1] < 1:
        raise LinearityError("no bit weights")
    if gain.shape != weights.shape[:-1]:
        raise LinearityError(f"gain of shape {gain.shape} does not match weights of shape {weights.shape}")
    if not (np.all(np.isfinite(weights)) and np.all(np.isfinite(gain))):
        raise LinearityError("a weight or the gain is not a finite number")
    if np.any(gain <= 0):
        raise LinearityError("the input gain must be positive")
    if np.any(weights <= 0):
        raise LinearityError("every bit weight must be positive")
    return weights, gain


def switching_signs(bits):
    """Sign of each weighted bit at the decision that ends each code transition, one row per code 1 .. 2^(bits+1)-1.

    Code c differs from c - 1 first at its lowest set bit j, so the transition into c is the decision of bit j, taken
    with the weighted bits bits-1 .. j switched up or down by the decisions above them and the rest at VCM.
    """
    codes = np.arange(1, 2 ** (bits + 1))
    lowest = np.array([(int(c) & -int(c)).bit_length() - 1 for c in codes])
    signs = np.zeros((len(codes), bits))
    for i in range(bits):
        above = (codes >> (i + 1)) & 1
        signs[:, i] = np.where(i >= lowest, 2 * above - 1, 0)
    return signs


def transitions(weights, gain):
    """Input levels of every code transition, in volts of differential input.

    weights[..., k] is the differential top-plate step of weighted bit k (bit 0 first) when its decision is 1, and
    gain the differential top-plate voltage per volt of differential input, so that the held top plates sit at
    -gain * vin. Entry c - 1 of the result is the input at which the code rises from c - 1 to c.
    """
    weights, gain = _check(weights, gain)
    signs = switching_signs(weights.shape[-1])
    return weights @ signs.T / gain[..., None]


def convert(vin, weights, gain):
    """Codes of a SAR loop on the weights, one conversion for each input; a negative top-plate voltage decides 1."""
    weights, gain = _check(weights, gain)
    if weights.ndim != 1:
        raise LinearityError("convert takes the weights of one converter")
    vin = np.asarray(vin, float)
    top = -gain * vin
    code = np.zeros(vin.shape, int)
    for bit in range(len(weights), -1, -1):
        decision = top < 0
        code |= decision.astype(int) << bit
        if bit:
            top = top + np.where(decision, 1.0, -1.0) * weights[bit - 1]
    return code


def endpoint_fit(levels):
    """DNL and INL of every code from its transition levels, with the LSB of the line through the end transitions."""
    levels = np.asarray(levels, float)
    if levels.ndim < 1 or levels.shape[-1] < 3:
        raise LinearityError("at least three transitions are needed")
    count = levels.shape[-1]
    lsb = (levels[..., -1] - levels[..., 0]) / (count - 1)
    if np.any(lsb <= 0):
        raise LinearityError("the last transition does not lie above the first")
    dnl = np.diff(levels, axis=-1) / lsb[..., None] - 1
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(count)
    return dnl, inl, lsb


def worst(values):
    """Index and value of the largest |value| along the last axis; the first such index on a tie."""
    index = np.argmax(np.abs(values), axis=-1)
    return index, np.take_along_axis(values, index[..., None], axis=-1)[..., 0]


def linearity(weights, gain):
    """Worst DNL and INL of one converter (endpoint fit over every code)."""
    levels = transitions(weights, gain)
    if levels.ndim != 1:
        raise LinearityError("linearity takes the weights of one converter")
    dnl, inl, lsb = endpoint_fit(levels)
    dnl_index, dnl_value = worst(dnl)
    inl_index, inl_value = worst(inl)
    # DNL entry i is the width of code i + 1, INL entry i the transition into code i + 1
    return Linearity(float(dnl_value), int(dnl_index) + 1, float(inl_value), int(inl_index) + 1, float(lsb))


def worst_magnitudes(weights, gain):
    """Largest |DNL| and |INL| of every converter along the leading axes."""
    dnl, inl, _ = endpoint_fit(transitions(weights, gain))
    return np.max(np.abs(dnl), axis=-1), np.max(np.abs(inl), axis=-1)


def ideal_weights(bits, gain=1.0, lsb=1.0):
    return gain * lsb * 2.0 ** np.arange(bits)
