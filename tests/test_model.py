"""Channel real-number model and its trim bench."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "downconverter.sv"
SAR = ROOT / "rtl" / "sar.sv"
FLAT = CASES / "flat.params"
SLOPE = CASES / "slope.params"
TYPICAL = CASES / "typical.params"
KT0_DBM_HZ = 10 * math.log10(1.380649e-23 * 290 / 1e-3)


def build(folder, top, sar=SAR):
    out = folder / (top.stem + ".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(MODEL), str(sar), str(top)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return build(tmp_path_factory.mktemp("probe"), CASES / "probe.sv")


@pytest.fixture(scope="module")
def trim(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim"), ROOT / "tb" / "model_trim.sv")


def run(program, params, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs],
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def measure(program, params, *plusargs):
    done = run(program, params, *plusargs)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


def variant(tmp_path, edit, source=FLAT):
    """The flat file with its lines passed through edit."""
    path = tmp_path / "variant.params"
    path.write_text("\n".join(edit(source.read_text().splitlines())) + "\n")
    return path


def replace(name, value):
    return lambda lines: [f"{name} {value}" if line.split()[:1] == [name] else line for line in lines]


# conversion gain and noise

def test_flat_gain(probe):
    print("lna 20 dB and mixer 5 dB at every tone, -50 dBm in")
    found = measure(probe, FLAT, "+lo_dbm=-3", "+rf_hz=82e9", "+rf_dbm=-50")
    assert found["if_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert found["if_hz"] == pytest.approx(17e9, rel=1e-9)


def test_gain_between_tones(probe):
    print("gain linear in dB between tones, flat outside them")
    expected = {75e9: 22.0, 78e9: 24.0, 82e9: 26.0, 86e9: 29.0, 90e9: 24.0,
                76e9: 22.0 + 2.0 / 3, 80e9: 25.0, 84e9: 27.5, 88e9: 26.5, 70e9: 22.0, 95e9: 24.0}
    for frequency, gain in expected.items():
        found = measure(probe, SLOPE, "+lo_dbm=-3", f"+rf_hz={frequency:g}", "+rf_dbm=-40")
        assert found["gain_db"] == pytest.approx(gain, abs=0.01), frequency


def test_noise(probe):
    print("N = k T0 B F G at known F, G and B")
    for bandwidth in (1e6, 1e9):
        found = measure(probe, FLAT, "+lo_dbm=-3", f"+bw_hz={bandwidth:g}")
        assert found["if_noise_dbm"] == pytest.approx(KT0_DBM_HZ + 10 * math.log10(bandwidth) + 6 + 25, abs=0.01)
    found = measure(probe, SLOPE, "+lo_dbm=-3", "+rf_hz=84e9", "+bw_hz=1e9")
    assert found["if_noise_dbm"] == pytest.approx(KT0_DBM_HZ + 90 + 7.5 + 27.5, abs=0.01)


def test_no_lo_no_conversion(probe):
    print("no LO: IF tone and noise at the floor, no swing")
    found = measure(probe, FLAT, "+code=12")
    assert found["if_dbm"] == -200
    assert found["if_noise_dbm"] == -200
    assert found["swing_mv"] == 0


# LO swing

def test_swing_at_code(probe):
    print("A = A_0 + code A_lsb at the reference LO, detector eta A / 2")
    for code, swing in ((0, 180.0), (12, 300.0), (31, 490.0)):
        found = measure(probe, FLAT, "+lo_dbm=-3", f"+code={code}")
        assert found["swing_mv"] == pytest.approx(swing, abs=0.01)
        assert found["detector_mv"] == pytest.approx(0.4 * swing / 2, abs=0.01)


def test_lo_scale(probe):
    print("s(P_lo) limiting above, at and between the lower points, linear below")
    expected = {0: 1.0, -3: 1.0, -6: math.sqrt(0.8), -9: 0.8, -12: math.sqrt(0.4), -15: 0.5,
                -25: 0.5 * 10 ** (-10 / 20)}
    for params in (FLAT, SLOPE):
        for level, scale in expected.items():
            found = measure(probe, params, f"+lo_dbm={level}", "+code=12")
            assert found["swing_mv"] == pytest.approx(300 * scale, abs=0.01), (params.name, level)


def test_settling(probe):
    print("LO switched on, read one time constant later")
    found = measure(probe, FLAT, "+code=12", "+step_lo_dbm=-3")
    assert found["swing_step_mv"] / 300 == pytest.approx(1 - math.exp(-1), abs=0.001)
    assert found["swing_final_mv"] == pytest.approx(300, abs=0.01)


def test_code_reaches_swing_after_code_delay(probe, tmp_path):
    print("code step 0 to 12: no move 5 ps before code_delay_ns (0.7 ns), one time constant after it 63 %")
    found = measure(probe, FLAT, "+lo_dbm=-3", "+code=0", "+step_code=12", "+before_ns=0.695", "+after_ns=0.95")
    assert found["swing_before_mv"] == pytest.approx(180, abs=0.01)
    assert (found["swing_step_mv"] - 180) / 120 == pytest.approx(1 - math.exp(-1), abs=0.001)
    assert found["swing_final_mv"] == pytest.approx(300, abs=0.01)
    print("1.4 ns in the file: no move at 0.95 ns, 63 % one time constant after 1.4 ns")
    slow = variant(tmp_path, replace("code_delay_ns", "1.4"))
    found = measure(probe, slow, "+lo_dbm=-3", "+code=0", "+step_code=12", "+before_ns=0.95", "+after_ns=1.65")
    assert found["swing_before_mv"] == pytest.approx(180, abs=0.01)
    assert (found["swing_step_mv"] - 180) / 120 == pytest.approx(1 - math.exp(-1), abs=0.001)


# comparator

def test_decision_at_the_strobe(probe, tmp_path):
    print("strobe 0.4 ns after the falling edge: an LO switched on 0.2 and 0.38 ns after it counts,")
    print("one at 0.42 and 0.6 ns does not")
    instant = variant(tmp_path, replace("settle_tau_ns", "0"))
    for lo_ns, cmp in ((0.2, 1), (0.38, 1), (0.42, 0), (0.6, 0)):
        found = measure(probe, instant, "+lo_dbm=-3", "+code=13", f"+strobe_lo_ns={lo_ns}")
        assert found["cmp"] == cmp, lo_ns
    print("strobe 0.1 ns in the file: an LO at 0.2 ns is too late")
    early = variant(tmp_path, lambda lines: replace("strobe_delay_ns", "0.1")(replace("settle_tau_ns", "0")(lines)))
    assert measure(probe, early, "+lo_dbm=-3", "+code=13", "+strobe_lo_ns=0.2")["cmp"] == 0


def test_strobe_after_the_next_edge_stops(probe, tmp_path):
    print("a strobe 1.2 ns after the falling edge, past the next rising edge, stops the run")
    late = variant(tmp_path, replace("strobe_delay_ns", "1.2"))
    done = run(probe, late, "+lo_dbm=-3", "+code=13", "+decisions=2")
    assert done.returncode != 0 and "after the next rising edge" in done.stdout + done.stderr


def test_comparator_sign(probe):
    print("detector 60 and 62 mV against a 61.3 mV threshold, offset of either sign")
    cases = [(12, 0.0, 0), (13, 0.0, 1), (12, 1.5, 1), (12, 1.2, 0), (13, -1.5, 0), (13, -0.6, 1)]
    for code, offset, cmp in cases:
        found = measure(probe, FLAT, "+lo_dbm=-3", f"+code={code}", f"+offset_mv={offset}")
        assert found["cmp"] == cmp, (code, offset)


def test_comparator_noise(probe, tmp_path):
    print("1 mV noise: half the decisions high at the threshold, 84 % one sigma above")
    noisy = variant(tmp_path, replace("noise_sigma_mv", "1.0"))
    for offset, fraction in ((1.3, 0.5), (2.3, 0.8413)):
        found = measure(probe, noisy, "+lo_dbm=-3", "+code=12", f"+offset_mv={offset}", "+decisions=4000")
        assert found["cmp_high_fraction"] == pytest.approx(fraction, abs=0.03), offset


# trim

def test_trim_known_code(trim):
    print("trim bench: code 12 at 300 mV, one code per 2 mV of offset")
    done = run(trim, FLAT)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["trim_code"] == 12
    assert found["swing_mv"] == pytest.approx(300, abs=0.01)
    assert found["trim_failures"] == 0
    assert found["swing_code31_mv"] == pytest.approx(490, abs=0.01)
    assert found["gain_82_db"] == pytest.approx(25, abs=0.01)
    assert found["if_noise_82_dbm_hz"] == pytest.approx(KT0_DBM_HZ + 31, abs=0.01)
    codes = {int(sigma): int(code) for sigma, code in re.findall(r"trim at ([+-]\d+) sigma.*?code (\d+)", done.stdout)}
    assert codes == {0: 12, -3: 14, -1: 13, 1: 12, 3: 11}


def test_trim_failures_counted(trim, tmp_path):
    print("10 mV offset sigma: +3 sigma never finishes, -3 sigma ends at 450 mV")
    wide = variant(tmp_path, replace("offset_sigma_mv", "10"))
    found = measure(trim, wide)
    assert found["trim_code"] == 12
    assert found["trim_failures"] == 2


def test_sar_with_model(probe):
    print("SAR with the model: done with the LO, never done without it")
    found = measure(probe, FLAT, "+sar", "+lo_dbm=-3")
    assert found["done_seen"] == 1 and found["code"] == 12 and found["searches"] == 1
    found = measure(probe, FLAT, "+sar", "+clocks=100")
    assert found["done_seen"] == 0
    assert found["searches"] >= 10


# SAR bench

def test_sar_bench_passes(tmp_path):
    print("SAR bench on round tt figures: every check passes, done at the tenth edge")
    done = run(build(tmp_path, ROOT / "tb" / "sar_bench.sv"), TYPICAL)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["checks"] == 48 and found["failures"] == 0, done.stdout
    assert "offset 0: code 12, swing 301.00 mV, done 1 at edge 10 (wanted 10)" in done.stdout


def test_sar_bench_catches_lost_check(tmp_path):
    print("SAR without its check two codes below: late-LO cases fail and stay counted")
    text, count = re.subn(r"\(\s*late\s*&&\s*code\s*!=\s*5'd0\s*\)", "1'b0", SAR.read_text())
    assert count == 1
    lost = tmp_path / "sar.sv"
    lost.write_text(text)
    done = run(build(tmp_path, ROOT / "tb" / "sar_bench.sv", lost), TYPICAL)
    found = figures(done.stdout)
    assert found["checks"] == 48 and found["failures"] >= 2, done.stdout
    assert "FAILED LO after the fourth decision: swing" in done.stdout


# parameter file errors

def test_good_variant_runs(probe, tmp_path):
    print("an unchanged copy runs")
    assert run(probe, variant(tmp_path, lambda lines: lines), "+lo_dbm=-3").returncode == 0


def test_missing_file(probe, tmp_path):
    print("missing file")
    done = run(probe, tmp_path / "absent.params")
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr


def test_no_file_given(probe):
    print("no file given")
    done = subprocess.run(["vvp", "-n", str(probe)], capture_output=True, text=True)
    assert done.returncode != 0 and "+params=PATH" in done.stdout + done.stderr


@pytest.mark.parametrize("name", ["lo_hz", "rf_hz_2", "mixer_gain_db_4", "lo_scale_2", "offset_sigma_mv",
                                  "strobe_delay_ns", "code_delay_ns"])
def test_missing_name(probe, tmp_path, name):
    print(f"{name} missing")
    done = run(probe, variant(tmp_path, lambda lines: [line for line in lines if line.split()[:1] != [name]]))
    assert done.returncode != 0 and f"'{name}' missing" in done.stdout + done.stderr


def test_repeated_name(probe, tmp_path):
    print("threshold_mv given twice with one value")
    done = run(probe, variant(tmp_path, lambda lines: lines + ["threshold_mv 61.3"]))
    assert done.returncode != 0 and "repeated" in done.stdout + done.stderr


@pytest.mark.parametrize("name", ["rf_hz_5", "lo_scale_3", "threshold", "Lo_hz"])
def test_unknown_name(probe, tmp_path, name):
    print(f"unknown name {name}")
    done = run(probe, variant(tmp_path, lambda lines: lines + [f"{name} 1"]))
    assert done.returncode != 0 and "unknown name" in done.stdout + done.stderr


@pytest.mark.parametrize("name", ["strobe_delay_ns", "code_delay_ns"])
def test_negative_delay(probe, tmp_path, name):
    print(f"{name} below zero")
    done = run(probe, variant(tmp_path, replace(name, "-0.1")))
    assert done.returncode != 0 and "must not be negative" in done.stdout + done.stderr


@pytest.mark.parametrize("value", ["1O", "10mV", "abc", "1e", "--1", ".", "nan", "1,5", "6.5e10x"])
def test_garbled_value(probe, tmp_path, value):
    print(f"swing_lsb_mv given as {value}")
    done = run(probe, variant(tmp_path, replace("swing_lsb_mv", value)))
    assert done.returncode != 0 and "not a number" in done.stdout + done.stderr


@pytest.mark.parametrize("line", ["swing_lsb_mv", "swing_lsb_mv 10 mV"])
def test_garbled_line(probe, tmp_path, line):
    print(f"line '{line}'")
    done = run(probe, variant(tmp_path, lambda lines: [line if text.split()[:1] == ["swing_lsb_mv"] else text
                                                       for text in lines]))
    assert done.returncode != 0 and "one name and one number" in done.stdout + done.stderr
