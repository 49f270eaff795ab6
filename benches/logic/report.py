# ============================================================================================
# report.py: the logic bench's figures from its results
# ============================================================================================
import json
import re
import xml.etree.ElementTree as ET

CASES = ("cold_lock", "n_change", "cal_range_miss", "cal_r_low", "lock_loss", "registers",
         "ratio_6", "ratio_10", "d0_90_n10",
         "d0_90_n10_from_lock", "ff_n14_count_low", "dco_plus_8", "dco_minus_8",
         "restart_phase", "gain_spread", "end_band_0", "end_band_63", "end_band_0_d0_high",
         "tdc_straddle", "tdc_four_straddles", "tdc_five_straddles", "tdc_noise",
         "disable_in_lock", "disable_toggle", "override_start")

# cases whose own figures are printed, as case_figure
FIGURES_OF = ("cal_range_miss", "end_band_0", "end_band_63", "end_band_0_d0_high", "tdc_straddle",
              "tdc_four_straddles", "tdc_five_straddles", "tdc_noise", "disable_in_lock",
              "override_start")


class BenchError(RuntimeError):
    """The bench could not decide: a missing tool or file, a crash or a garbled result."""


def reset_unknowns(text):
    """Unknown output bits from tb_ctrl_reset's log; its PASS line must agree with the count."""
    found = re.findall(r"^unknown_bits (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"reset testbench printed {len(found)} unknown_bits lines")
    verdicts = re.findall(r"^(PASS|FAILED) tb_ctrl_reset$", text, re.M)
    count = int(found[0])
    if len(verdicts) != 1 or (verdicts[0] == "PASS") != (count == 0):
        raise BenchError("reset testbench's verdict is missing or disagrees with its count")
    return count


def outcomes(xml_text):
    """{test name: passed} from cocotb's results file."""
    if not xml_text:
        raise BenchError("no cocotb results file")
    try:
        root = ET.fromstring(xml_text)
    except ET.ParseError as exc:
        raise BenchError(f"cocotb results file is garbled: {exc}") from None
    result = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a testcase without a name in the results file")
        bad = case.find("failure") is not None or case.find("error") is not None \
            or case.find("skipped") is not None
        result[name] = not bad
    return result


def records(text):
    """Per case: checks [(ok, what, detail)], figures {name: value}, started, ended."""
    if text is None:
        raise BenchError("no checks file")
    cases = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            item = json.loads(line)
            case = cases.setdefault(item["case"], dict(checks=[], figures={}, started=False,
                                                       ended=False))
            kind = item["kind"]
            if kind == "start":
                case["started"] = True
            elif kind == "end":
                case["ended"] = True
            elif kind == "check":
                if not isinstance(item["ok"], bool):
                    raise TypeError("ok is not a boolean")
                case["checks"].append((item["ok"], item["what"], item.get("detail", "")))
            elif kind == "figure":
                value = item["value"]
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise TypeError("figure is not a number")
                case["figures"][item["name"]] = value
            else:
                raise KeyError(kind)
        except (ValueError, KeyError, TypeError) as exc:
            raise BenchError(f"checks file line {number} not understood: {exc}") from None
    return cases


def figures(xml_text, checks_text, expected=None):
    """The bench's `name = value` lines. Every expected case must have run."""
    expected = tuple(expected) if expected else CASES
    ran = outcomes(xml_text)
    cases = records(checks_text)
    missing = [name for name in expected if name not in ran]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")

    failures = 0
    verdicts = {}
    for name in expected:
        case = cases.get(name, dict(checks=[], figures={}, started=False, ended=False))
        missed = sum(1 for ok, _, _ in case["checks"] if not ok)
        complete = case["started"] and case["ended"] and case["checks"]
        # a case that stopped early or whose test failed without a missed check still fails
        if missed == 0 and (not complete or not ran[name]):
            missed = 1
        failures += missed
        verdicts[name] = int(missed == 0)

    lines = [f"failures = {failures}", f"cases = {len(expected)}"]
    lock = cases.get("cold_lock", {}).get("figures", {}).get("lock_time_us")
    if lock is not None:
        lines.append(f"lock_time_us = {lock:.3f}")
    relock = [v for k, v in cases.get("n_change", {}).get("figures", {}).items()
              if k.startswith("relock_time_us")]
    if len(relock) == 2:
        lines.append(f"relock_time_us = {max(relock):.3f}")
    lines += [f"case_{name} = {verdicts[name]}" for name in expected]
    for name in FIGURES_OF:
        if name in expected and name in cases:
            lines += [f"{name}_{key} = {value}" for key, value in cases[name]["figures"].items()]
    return lines


def misses(checks_text):
    """Missed checks as text lines, for the log."""
    return [f"{case}: {what} ({detail})" for case, item in records(checks_text).items()
            for ok, what, detail in item["checks"] if not ok]
