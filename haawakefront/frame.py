import math
from dataclasses import dataclass

TARI_US = 6.25
LOW_US = 3.1
DELIMITER_US = 12.5
EDGE_10_90_US = 0.2

# A raised-cosine edge of length T spends acos(0.8)/pi to 1 - acos(0.8)/pi of T between 10% and 90%
EDGE_US = EDGE_10_90_US / (1.0 - 2.0 * math.acos(0.8) / math.pi)


@dataclass(frozen=True)
class Pulse:
    name: str
    fall_us: float  # 50% point of the falling envelope edge
    rise_us: float  # 50% point of the rising envelope edge

    @property
    def width_us(self):
        return self.rise_us - self.fall_us


@dataclass(frozen=True)
class Frame:
    name: str
    pd_release_us: float
    delimiter_us: float  # falling 50% point of the delimiter
    symbols: tuple  # symbol names after the delimiter, each a length in Tari
    stop_us: float
    lead: tuple = ()  # (fall_us, width_us) of notches sent before the judged command
    wake_figures: bool = False  # wake-up, LDO and rail figures are taken too

    def pulses(self):
        """Sent low pulses, delimiter first."""
        pulses = [Pulse("delimiter", self.delimiter_us, self.delimiter_us + DELIMITER_US)]
        edge = pulses[0].rise_us
        for name in self.symbols:
            length = SYMBOL_TARI[name] * TARI_US
            fall = edge + length - LOW_US
            pulses.append(Pulse(name, fall, fall + LOW_US))
            edge = fall + LOW_US
        return pulses

    def lead_pulses(self):
        """Notches sent before the judged command, which no figure but the wake case reads."""
        return [Pulse(f"lead{index}", fall, fall + width) for index, (fall, width) in enumerate(self.lead)]

    def payload(self):
        """Sent payload bits, after data-0 and RTcal."""
        return [int(name == "data1") for name in self.symbols if name in ("data0", "data1")][1:]


SYMBOL_TARI = {"data0": 1.0, "data1": 1.5, "rtcal": 2.5}

# FRAMES
# rf_decode: PD falls at 2 us and the delimiter 19.5 us later; the payload is 1 0. The run stops
# 2 us after the last notch ends, time for DOUT's last rise.
RF_DECODE = Frame("rf_decode", 2.0, 21.5, ("data0", "rtcal", "data1", "data0"), 73.5, wake_figures=True)

# demod_alone: the demodulator alone on a DC-fed VLDO; RST_N rises at 5 us, the delimiter falls at 7 us
DEMOD_ALONE = Frame("demod_alone", 0.0, 7.0, ("data0", "data1"), 37.0)

# demod_top: the demodulator alone as the macro meets its first command, the delimiter 9.5 us after
# RST_N, the least that the macro's wake-up leaves before its 19.5 us (9.76 us to RST_N at slow)
DEMOD_TOP = Frame("demod_top", 0.0, 14.5, ("data0", "data1"), 44.5)

# wake_pulse: RST_N rises inside a delimiter that began before it, and the next command must decode
WAKE_PULSE = Frame("wake_pulse", 0.5, 19.0, ("data0", "data1"), 48.0, lead=((3.0, DELIMITER_US),))

FRAMES = {frame.name: frame for frame in (RF_DECODE, DEMOD_ALONE, DEMOD_TOP, WAKE_PULSE)}


def edge_length(edge_10_90_us):
    """Length of a raised-cosine edge with the given 10-90% time."""
    return edge_10_90_us / (1.0 - 2.0 * math.acos(0.8) / math.pi)


def notch_points(frame, points_per_edge=16, edge_us=EDGE_US):
    """(time_us, notch) points of the envelope's notch depth, 0 = carrier, 1 = full notch."""
    points = [(0.0, 0.0)]
    for pulse in frame.lead_pulses() + frame.pulses():
        for centre, start, stop in ((pulse.fall_us, 0.0, 1.0), (pulse.rise_us, 1.0, 0.0)):
            begin = centre - edge_us / 2
            for k in range(points_per_edge + 1):
                phase = k / points_per_edge
                shape = 0.5 * (1.0 - math.cos(math.pi * phase))
                points.append((begin + phase * edge_us, start + (stop - start) * shape))
    points.append((frame.stop_us, 0.0))
    return points
