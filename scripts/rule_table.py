#!/usr/bin/env python3
# ==============================================================================
# rule_table.py     drawn values of tech/rules.toml
# ==============================================================================
# The drawn value of a row is its kit value plus its margin, or the sum of the
# drawn values of its sum_of rows where that is larger, as avid reads it.

import decimal
import tomllib

LENGTH_KINDS = {"width", "spacing", "enclosure", "extension", "size", "length"}
AREA_KINDS   = {"area"}


class RuleTableError(Exception):
    pass


def load(path):
    """rows of the table by name, with kit and margin as Decimal"""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle, parse_float=decimal.Decimal)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleTableError(f"{path}: {error}")

    rows = table.get("rule")
    if not isinstance(rows, list) or not rows:
        raise RuleTableError(f"{path}: no [[rule]] rows")
    rules = {}
    for index, row in enumerate(rows):
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or not name:
            raise RuleTableError(f"{path}: rule[{index}] has no name")
        if name in rules:
            raise RuleTableError(f"{path}: rule {name} is listed twice")
        if row.get("kind") not in LENGTH_KINDS | AREA_KINDS:
            raise RuleTableError(f"{path}: rule {name} has no known kind")
        for key in ("kit", "margin"):
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, decimal.Decimal)) or value < 0:
                raise RuleTableError(f"{path}: rule {name} has no {key} of 0 or more")
        rules[name] = row

    # sum_of rows are plain lengths of other rows
    for name, row in rules.items():
        parts = row.get("sum_of")
        if parts is None:
            continue
        if not isinstance(parts, list) or len(parts) < 2 or not all(isinstance(part, str) for part in parts):
            raise RuleTableError(f"{path}: rule {name}: sum_of is not a list of two or more rule names")
        if row["kind"] in AREA_KINDS:
            raise RuleTableError(f"{path}: rule {name}: sum_of on an area rule")
        for part in parts:
            other = rules.get(part)
            if other is None or part == name or other["kind"] in AREA_KINDS or "sum_of" in other:
                raise RuleTableError(f"{path}: rule {name}: sum_of names {part}, which is no plain length "
                                     "row of the table")
    return rules


def drawn_nm(rules, name):
    """drawn value of a length row in nm"""
    row = rules[name]
    if row["kind"] in AREA_KINDS:
        raise RuleTableError(f"rule {name} is an area rule")
    value = decimal.Decimal(row["kit"]) + decimal.Decimal(row["margin"])
    own = int((value * 1000).to_integral_value())
    return max(own, sum(drawn_nm(rules, part) for part in row.get("sum_of", [])))


def area_um2(rules, name):
    row = rules[name]
    if row["kind"] not in AREA_KINDS:
        raise RuleTableError(f"rule {name} is not an area rule")
    return decimal.Decimal(row["kit"]) + decimal.Decimal(row["margin"])
