from pathlib import Path

import numpy as np

RESISTANCE = 50.0  # ohm, source and load
A1 = 10.0  # 20 dB of gain
A3 = -150.0  # 1/V^2, IIP3 near -0.5 dBm
LEVELS = np.arange(-60.0, -9.0, 2.0)  # dBm per tone, the top four compressed past the slopes

# Third-order output per tone of amplitude A, as a multiple of a3 A^3
PRODUCTS = {
    "im3": 3 / 4,  # two-tone, 2f1-f2
    "hd3": 1 / 4,  # single-tone third harmonic
}

TABLE = Path(__file__).with_suffix(".txt")


def amplitude(power_dbm):
    return np.sqrt(2 * RESISTANCE * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * RESISTANCE) / 1e-3)


def known_iip3_dbm(a1=A1, a3=A3):
    return float(dbm(np.sqrt(4 / 3 * abs(a1 / a3))))


def two_tone(a1=A1, a3=A3, levels=LEVELS, product="im3"):
    """Fundamental and third-order product (dBm per tone) of y = a1 x + a3 x^3 driven by two equal tones."""
    level = amplitude(levels)
    fund = np.abs(a1 * level + 9 / 4 * a3 * level**3)
    third = np.abs(PRODUCTS[product] * a3 * level**3)
    return np.asarray(levels, dtype=float), dbm(fund), dbm(third)


def table_text(pin, fund, im3):
    rows = ["pin_dbm fund_dbm im3_dbm"]
    rows += [f"{p:.3f} {f:.9f} {i:.9f}" for p, f, i in zip(pin, fund, im3)]
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    TABLE.write_text(table_text(*two_tone()))
