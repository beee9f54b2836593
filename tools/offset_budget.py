#!/usr/bin/env python3
"""Input offset budget of the hinread sense amplifier, by term and as the offset bench sees it."""

import argparse
import math
import sys
import tomllib


class BudgetError(ValueError):
    pass


def overdrive(drain_current, transconductance):
    """Square law: gm = 2 ID / Vov."""
    if drain_current <= 0 or transconductance <= 0:
        raise BudgetError("drain current and gm must be positive")
    return 2.0 * drain_current / transconductance


def transconductance(drain_current, overdrive_voltage):
    if drain_current <= 0 or overdrive_voltage <= 0:
        raise BudgetError("drain current and overdrive must be positive")
    return 2.0 * drain_current / overdrive_voltage


def pair_sigma(coefficient, width, length):
    """Sigma of the difference of two devices, from a per-device coefficient (unit times um)."""
    if width <= 0 or length <= 0:
        raise BudgetError("device width and length must be positive")
    return math.sqrt(2.0) * coefficient / math.sqrt(width * length)


def root_sum_square(terms):
    return math.sqrt(sum(term * term for term in terms))


def _number(section, key, name):
    if key not in section:
        raise BudgetError(f"[{name}] is missing {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"[{name}] {key} is not a number: {value!r}")
    if value < 0:
        raise BudgetError(f"[{name}] {key} is negative: {value}")
    return float(value)


def _sigma(section, name, measured, coefficient, scale, width, length):
    """A pair's sigma, measured at this size or scaled from a per-device coefficient."""
    if (measured in section) == (coefficient in section):
        raise BudgetError(f"[{name}] needs exactly one of {measured} and {coefficient}")
    if measured in section:
        return _number(section, measured, name) * scale
    return pair_sigma(_number(section, coefficient, name) * scale, width, length)


def _correlation(section, name):
    if "rho" not in section:
        return 0.0
    value = section["rho"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not -1.0 <= value <= 1.0:
        raise BudgetError(f"[{name}] rho must be a number from -1 to 1: {value!r}")
    return float(value)


def _device(config, name):
    if name not in config or not isinstance(config[name], dict):
        raise BudgetError(f"section [{name}] is missing")
    section = config[name]
    width = _number(section, "w_um", name)
    length = _number(section, "l_um", name)
    current = _number(section, "id_ua", name) * 1e-6
    if "vov_v" in section:
        vov = _number(section, "vov_v", name)
    elif "gm_ua_per_v" in section:
        vov = overdrive(current, _number(section, "gm_ua_per_v", name) * 1e-6)
    else:
        raise BudgetError(f"[{name}] needs vov_v or gm_ua_per_v")
    if vov <= 0:
        raise BudgetError(f"[{name}] overdrive must be positive")
    threshold = _sigma(section, name, "dvt_mv", "avt_mv_um", 1e-3, width, length)
    geometry = _sigma(section, name, "dwl_pct", "awl_pct_um", 1e-2, width, length)
    return {"vov": vov, "dvt": threshold, "dwl": geometry, "id": current, "rho": _correlation(section, name)}


def correlated_sum(first, second, rho):
    """Sigma of the sum of two terms with correlation rho."""
    return math.sqrt(max(first * first + second * second + 2.0 * rho * first * second, 0.0))


def _referred(section, result, mirror):
    """Each share as the offset bench sees it: a sigma at its own point times the measured transfer
    from that point to the bench's trip point (RBL - VREF at LAT on a ramped bitline)."""
    if not isinstance(section, dict):
        raise BudgetError("[referral] is not a section")
    mirror_gate = result["di3_over_i3"] * mirror["vov"] / 2.0
    return {
        "pair, static input shift": result["pair"] * _number(section, "pair", "referral"),
        "mirror, gate of M4": mirror_gate * _number(section, "mirror", "referral"),
        "latch, its own inputs": (_number(section, "latch_sigma_mv", "referral") * 1e-3
                                  * _number(section, "latch", "referral")),
    }


# Vos = sqrt(dVT1^2 + (Vov1/2 dWL1/WL1)^2 + (Vov1/2 dI3/I3)^2), dI3/I3 = dWL3/WL3 + 2 dVT3/Vov3.
# Each d-term is the sigma of the difference between the two devices of a matched pair, measured at
# that size or scaled from a per-device coefficient. A device's two terms add with the correlation
# rho measured between them, because in this PDK both come from the same threshold draw.
def budget(config):
    """Terms of the offset in volts, by name, and their totals."""
    pair = _device(config, "pair")
    mirror = _device(config, "mirror")
    current_mismatch = correlated_sum(mirror["dwl"], 2.0 * mirror["dvt"] / mirror["vov"], mirror["rho"])
    terms = {
        "pair threshold dVT1": pair["dvt"],
        "pair geometry Vov1/2 dWL1/WL1": pair["vov"] / 2.0 * pair["dwl"],
        "mirror current Vov1/2 dI3/I3": pair["vov"] / 2.0 * current_mismatch,
    }
    pair_total = correlated_sum(terms["pair threshold dVT1"], terms["pair geometry Vov1/2 dWL1/WL1"], pair["rho"])
    result = {"terms": terms, "vov1": pair["vov"], "vov3": mirror["vov"], "di3_over_i3": current_mismatch,
              "gm1": transconductance(pair["id"], pair["vov"]), "pair": pair_total,
              "total": root_sum_square([pair_total, terms["mirror current Vov1/2 dI3/I3"]])}
    if "referral" in config:
        result["referred"] = _referred(config["referral"], result, mirror)
        result["total_referred"] = root_sum_square(result["referred"].values())
    if "latch" in config:
        latch = config["latch"]
        if not isinstance(latch, dict):
            raise BudgetError("[latch] is not a section")
        if "referred_mv" in latch:
            referred = _number(latch, "referred_mv", "latch") * 1e-3
        else:
            referred = _number(latch, "sigma_mv", "latch") * 1e-3 / _number(latch, "gain", "latch")
        result["latch"] = referred
        result["total_with_latch"] = root_sum_square([result["total"], referred])
    return result


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not readable as TOML: {error}") from None


def report(result):
    lines = [f"Vov1 = {result['vov1'] * 1e3:.1f} mV, Vov3 = {result['vov3'] * 1e3:.1f} mV, "
             f"gm1 = {result['gm1'] * 1e6:.1f} uA/V, dI3/I3 = {result['di3_over_i3'] * 100:.3f} %"]
    lines += [f"{name:32s} {value * 1e3:7.3f} mV" for name, value in result["terms"].items()]
    lines.append(f"{'pair, both terms':32s} {result['pair'] * 1e3:7.3f} mV")
    lines.append(f"{'total':32s} {result['total'] * 1e3:7.3f} mV")
    if "latch" in result:
        lines.append(f"{'latch referred to the input':32s} {result['latch'] * 1e3:7.3f} mV")
        lines.append(f"{'total with latch':32s} {result['total_with_latch'] * 1e3:7.3f} mV")
    if "referred" in result:
        lines.append("as the offset bench sees it:")
        lines += [f"{name:32s} {value * 1e3:7.3f} mV" for name, value in result["referred"].items()]
        lines.append(f"{'total':32s} {result['total_referred'] * 1e3:7.3f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each term of the sense amplifier's offset budget.")
    parser.add_argument("sizes", help="TOML file with [pair], [mirror] and optional [latch]")
    args = parser.parse_args(argv)
    try:
        print(report(budget(load(args.sizes))))
    except BudgetError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
