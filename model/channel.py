"""Near-end to far-end transfer of the channel with its pads and the 100 ohm receiver."""

import dataclasses
from functools import lru_cache

import numpy as np

from channel import gen_channel

# Driver seen from the pad, per leg: the rppd load, the output stage's drains and its wire, and the
# near pad. The load is the plan's 51 ohm. The stage's capacitance is an estimate that stands until
# the drawn stage is extracted. It only sets how the small reflection from the far end returns.
SOURCE_RESISTANCE = 51.0
SOURCE_CAPACITANCE = 200e-15 + 50e-15 + 400e-15

# Far end per leg: pad_esd and half the 100 ohm receiver
FAR_PAD_CAPACITANCE = 200e-15
RECEIVER_LEG = 50.0

# Near-end load of the characterisation, per leg
CHARACTERISATION_LEG = 50.0

# Above this the transfer is taken as zero where it is already this small, to save time.
# A short channel is computed over the whole band, because a cut there would ring.
BAND_LIMIT = 20e9
NEGLIGIBLE = 1e-4


class ChannelError(Exception):
    pass


def scaled_segments(length_scale):
    if not np.isfinite(length_scale) or length_scale <= 0:
        raise ChannelError(f"length scale must be positive, not {length_scale}")
    return tuple(dataclasses.replace(segment, length=segment.length * length_scale)
                 for segment in gen_channel.SEGMENTS)


def _frequencies(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0 or np.any(frequency < 0):
        raise ChannelError("frequencies must be a non-empty list of values of zero or more")
    return frequency


def sdd21(frequency, length_scale=1.0):
    """S21 of one leg between 50 ohm ports, which is the SDD21 of the uncoupled pair."""
    frequency = _frequencies(frequency)
    return gen_channel.ladder_s21(gen_channel.ladder(scaled_segments(length_scale)), frequency)


def near_to_far(frequency, length_scale=1.0, source_resistance=SOURCE_RESISTANCE,
                source_capacitance=SOURCE_CAPACITANCE, far_capacitance=FAR_PAD_CAPACITANCE):
    """Far-end voltage over the near-end voltage that the characterisation load gives.

    The driver is a current into its own admittance Y_s. Into the characterisation load the
    near end is I / (Y_s + 1/50). Into the channel with the far pad and receiver, the far end is
    I / (Y_s (A + B Y_l) + C + D Y_l), with ABCD the channel and Y_l the far-end load.
    """
    frequency = _frequencies(frequency)
    a, b, c, d, log_scale = gen_channel.scaled_ladder_abcd(
        gen_channel.ladder(scaled_segments(length_scale)), frequency)
    omega = 2 * np.pi * frequency
    source = 1 / source_resistance + 1j * omega * source_capacitance
    load = 1 / RECEIVER_LEG + 1j * omega * far_capacitance
    # the ladder's matrix comes scaled, and its factor is put back last
    return np.exp(-log_scale) * (source + 1 / CHARACTERISATION_LEG) / (source * (a + b * load) + c + d * load)


@lru_cache(maxsize=8)
def _cached_transfer(points, dt, length_scale):
    frequency = np.fft.rfftfreq(points, dt)
    transfer = np.zeros(frequency.size, dtype=complex)
    band = frequency <= BAND_LIMIT
    transfer[band] = near_to_far(frequency[band], length_scale)
    if abs(transfer[band][-1]) > NEGLIGIBLE:
        transfer[~band] = near_to_far(frequency[~band], length_scale)
    return transfer


def filter_to_far_end(record, dt, length_scale=1.0):
    """Far-end waveform of a near-end record that starts and ends at zero.

    The record is filtered circularly, so it must run on long enough for the far end to settle
    before it wraps round.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 2 or not np.all(np.isfinite(record)):
        raise ChannelError("near-end record must be a finite list of at least two values")
    transfer = _cached_transfer(record.size, float(dt), float(length_scale))
    return np.fft.irfft(np.fft.rfft(record) * transfer, record.size)
