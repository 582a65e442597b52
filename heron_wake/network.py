"""Board network for the most power into the pins: series inductors with the loss of Q = 20 and a board capacitor."""

import argparse
import math
import sys

CARRIER_HZ = 900e6
SOURCE_OHM = 100.0      # differential
QUALITY = 20.0          # of the series inductors at the carrier
GOLDEN = (math.sqrt(5) - 1) / 2
SEARCH_STEPS = 200      # golden-section steps, each shrinking the interval by GOLDEN


class NetworkError(ValueError):
    """A load or network that the design cannot take: a resistance, capacitance or quality out of range."""


def _check(name, value, low=0.0, inclusive=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetworkError(f"{name} = {value!r} is not a finite number")
    if value < low or (value == low and not inclusive):
        raise NetworkError(f"{name} = {value:g} must be {'at least' if inclusive else 'above'} {low:g}")


def _check_load(pin_r_ohm, pin_c_f, quality, source_ohm, freq_hz):
    _check("pin resistance", pin_r_ohm)
    _check("pin capacitance", pin_c_f, inclusive=True)
    _check("source resistance", source_ohm)
    _check("frequency", freq_hz)
    if quality != math.inf:
        _check("inductor quality", quality)


def delivered(lseries_h, cshunt_f, pin_r_ohm, pin_c_f, quality=QUALITY, source_ohm=SOURCE_OHM, freq_hz=CARRIER_HZ):
    """Power into the pins' resistance over the available power, for a network and a load of R parallel C.

    The source and every element are differential: lseries_h is the sum of both inductors, each with its series
    resistance of omega L / Q, and cshunt_f sits across the pins beside the pins' own capacitance.
    """
    _check_load(pin_r_ohm, pin_c_f, quality, source_ohm, freq_hz)
    _check("series inductance", lseries_h, inclusive=True)
    _check("board capacitance", cshunt_f, inclusive=True)
    omega = 2 * math.pi * freq_hz

    # LOAD AND BOARD CAPACITOR
    shunt = complex(1 / pin_r_ohm, omega * (cshunt_f + pin_c_f))
    load = 1 / shunt

    # SERIES INDUCTORS
    reactance = omega * lseries_h
    series = complex(reactance / quality, reactance)

    # POWER INTO THE PINS
    # The available power is Vs^2 / (8 Rs) for a peak Vs, and the pins take |I|^2 Re(load) / 2.
    loop = source_ohm + series + load
    return 4 * source_ohm * load.real / abs(loop) ** 2


def _best_reactance(load, quality, source_ohm):
    """Series reactance that gives the most power for a fixed load: d|loop|^2/dX = 0."""
    return max(0.0, (-load.imag - (source_ohm + load.real) / quality) / (1 + 1 / quality**2))


def design(pin_r_ohm, pin_c_f, quality=QUALITY, source_ohm=SOURCE_OHM, freq_hz=CARRIER_HZ):
    """Series inductance, board capacitor and efficiency that put the most power into a load of R parallel C.

    For each total shunt susceptance the best reactance follows in closed form, and the susceptance is found by a
    golden-section search, since the power has one peak in it. The board capacitor cannot be negative, so a load
    with more capacitance than the optimum is matched with none.
    """
    _check_load(pin_r_ohm, pin_c_f, quality, source_ohm, freq_hz)
    if pin_r_ohm <= source_ohm:
        raise NetworkError(f"a load of {pin_r_ohm:g} Ohm is not above the source's {source_ohm:g} Ohm; an L-match "
                           "with series inductors cannot step it down")
    omega = 2 * math.pi * freq_hz
    conductance = 1 / pin_r_ohm

    def power(susceptance):
        load = 1 / complex(conductance, susceptance)
        reactance = _best_reactance(load, quality, source_ohm)
        return delivered(reactance / omega, susceptance / omega - pin_c_f, pin_r_ohm, pin_c_f,
                         quality, source_ohm, freq_hz), reactance

    # The lossless L-match needs B = sqrt(G / Rs - G^2); losses only lower the best B, so twice that bounds it.
    low = omega * pin_c_f
    high = max(low, 2 * math.sqrt(max(conductance / source_ohm - conductance**2, 0.0))) + conductance
    left, right = low + (1 - GOLDEN) * (high - low), low + GOLDEN * (high - low)
    power_left, power_right = power(left)[0], power(right)[0]
    for _ in range(SEARCH_STEPS):
        if power_left >= power_right:
            high, right, power_right = right, left, power_left
            left = low + (1 - GOLDEN) * (high - low)
            power_left = power(left)[0]
        else:
            low, left, power_left = left, right, power_right
            right = low + GOLDEN * (high - low)
            power_right = power(right)[0]
    susceptance = (low + high) / 2
    efficiency, reactance = power(susceptance)
    return {
        "lseries_h": reactance / omega,
        "cshunt_f": susceptance / omega - pin_c_f,
        "efficiency": efficiency,
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m heron_wake.network",
                                     description="board network for the most power into the pins")
    parser.add_argument("--pin-r-kohm", type=float, required=True, help="pins' resistance at the 1.0 V point")
    parser.add_argument("--pin-c-ff", type=float, required=True, help="pins' capacitance at the 1.0 V point")
    options = parser.parse_args(arguments)
    try:
        found = design(1e3 * options.pin_r_kohm, 1e-15 * options.pin_c_ff)
    except NetworkError as error:
        print(f"network: {error}", file=sys.stderr)
        return 1
    print(f"lseries = {1e9 * found['lseries_h']:.1f} nH")
    print(f"cshunt = {1e15 * found['cshunt_f']:.2f} fF")
    print(f"efficiency = {100 * found['efficiency']:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
