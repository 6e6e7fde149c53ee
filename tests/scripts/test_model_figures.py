import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import model_figures  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.params"
LSB = 0.85 / 1088


def sweep():
    # Eight levels a code from two codes below the range to two above it.
    return [30 + (index + 0.5) / 8 for index in range(8 * 1028)]


def ideal_code(level):
    return math.floor(level - 32)


def results(path, code_of=ideal_code, corrected_of=None, corrections=(0, 0, 0), wholes=(0, 0, 0)):
    lines = []
    for level in sweep():
        raw = code_of(level)
        corrected = corrected_of(level) if corrected_of else 8 * raw
        lines.append(f"{level:.6f} {raw} {min(max(corrected, 0), 8191)} {min(max(raw, 0), 1023)} "
                     f"{int(raw < 0 or raw > 1023)} {min(max((raw + 33) // 256, 0), 3)}")
    lines += [f"correction {ramp} {value}" for ramp, value in zip((1, 2, 3), corrections)]
    lines += [f"whole_correction {ramp} {value}" for ramp, value in zip((1, 2, 3), wholes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def params_with_offset(path, ramp, offset_lsb):
    lines = IDEAL.read_text().splitlines()
    lines = [f"buffer_offset {ramp} {offset_lsb * LSB:.9f} {offset_lsb * LSB:.9f}"
             if line.startswith(f"buffer_offset {ramp} ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(params, results_path):
    return subprocess.run([sys.executable, str(ROOT / "scripts/model_figures.py"), str(params), str(results_path)],
                          capture_output=True, text=True)


def printed(done):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


# KNOWN ANSWERS
def test_ideal_ramp_is_exact(tmp_path):
    done = run(IDEAL, results(tmp_path / "ideal.txt"))
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"residual_offset_lsb": 0.0, "inl_lsb": 0.0, "dnl_min_lsb": 0.0, "dnl10_min_lsb": 0.0}


def test_missing_code_gives_minus_one(tmp_path):
    def skip_500(level):
        code = ideal_code(level)
        return 501 if code == 500 else code
    figures = model_figures.figures(IDEAL, results(tmp_path / "missing.txt", skip_500))
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["dnl10_min_lsb"] == pytest.approx(-1.0, abs=1e-3)


def test_corrected_and_whole_codes_are_judged_apart(tmp_path):
    # Only the corrected code loses code 300.
    def corrected(level):
        code = ideal_code(level)
        return 8 * (301 if code == 300 else code) + 3
    figures = model_figures.figures(IDEAL, results(tmp_path / "apart.txt", corrected_of=corrected))
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["dnl10_min_lsb"] == pytest.approx(0.0, abs=1e-9)


def seam_results(path, shift, error):
    # Ramp 1 above the threshold at L = 288 stands shift LSB off the grid of ramp 0, and its
    # correction puts it back with error LSB left over.
    lines = []
    for level in sweep():
        ramp = 1 if level >= 288 else 0
        raw = math.floor(level - 32 + (shift if ramp else 0))
        corrected = 8 * raw - round(8 * shift) + round(8 * error) if ramp else 8 * raw
        lines.append(f"{level:.6f} {raw} {min(max(corrected, 0), 8191)} {min(max(raw, 0), 1023)} "
                     f"{int(raw < 0 or raw > 1023)} {ramp}")
    lines += ["correction 1 0", "correction 2 0", "correction 3 0"]
    lines += ["whole_correction 1 0", "whole_correction 2 0", "whole_correction 3 0"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("shift", [0.375, 0.625, 0.875])
def test_exact_seam_with_fractional_correction(tmp_path, shift):
    # The partial codes at the threshold are no error: the corrected code stays exact, while the
    # 10-bit code, uncorrected here, steps by the shift at the seam.
    figures = model_figures.figures(IDEAL, seam_results(tmp_path / "seam.txt", shift, 0.0))
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dnl10_min_lsb"] == pytest.approx(-shift, abs=1e-2)


@pytest.mark.parametrize("error", [0.25, 0.5])
def test_seam_error_is_its_dnl(tmp_path, error):
    figures = model_figures.figures(IDEAL, seam_results(tmp_path / "seam.txt", 0.375, error))
    assert figures["dnl_min_lsb"] == pytest.approx(-error, abs=1e-2)


def test_known_offset_gives_its_residual(tmp_path):
    # Ramp 1 stands 0.3 LSB high, the calibration found 0.25 LSB: residuals 0.05, 0.3 and 0.
    params = params_with_offset(tmp_path / "offset.params", 1, 0.3)
    figures = model_figures.figures(params, results(tmp_path / "offset.txt", corrections=(2, 2, 2)))
    assert figures["residual_offset_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_offset_of_the_wrong_sign_is_caught(tmp_path):
    params = params_with_offset(tmp_path / "offset.params", 1, 0.3)
    figures = model_figures.figures(params, results(tmp_path / "sign.txt", corrections=(-2, -2, -2)))
    assert figures["residual_offset_lsb"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("corrections", [(2, 2, 6), (4, 4, 6)])
def test_worst_overlap_in_either_order(tmp_path, corrections):
    # Residuals 0.25, 0 and 0.5, then 0.5, 0 and 0.25.
    figures = model_figures.figures(IDEAL, results(tmp_path / "order.txt", corrections=corrections))
    assert figures["residual_offset_lsb"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("low_shift, high_shift", [(0.25, -0.5), (-0.5, 0.25)])
def test_worst_inl_and_dnl_in_either_order(tmp_path, low_shift, high_shift):
    # The transition into code 100 and the one into code 900 move by the shifts.
    def shifted(level):
        code = ideal_code(level)
        for edge, shift in ((100, low_shift), (900, high_shift)):
            if shift > 0 and edge + 32 <= level < edge + 32 + shift:
                code = edge - 1
            if shift < 0 and edge + 32 + shift <= level < edge + 32:
                code = edge
        return code
    figures = model_figures.figures(IDEAL, results(tmp_path / "shift.txt", shifted))
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)


# MISSING AND GARBLED INPUTS
def test_missing_results_fail(tmp_path):
    done = run(IDEAL, tmp_path / "none.txt")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_params_fail(tmp_path):
    done = run(tmp_path / "none.params", results(tmp_path / "ideal.txt"))
    assert done.returncode != 0


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\ncorrection 2 0", ""),
    lambda text: text.replace("\nwhole_correction 3 0", ""),
    lambda text: text.replace("40.062500 8 64 8 0 0", "40.062500 8 64 8 0"),
    lambda text: text.replace("40.062500 8 64 8 0 0", "40.062500 8 sixty 8 0 0"),
    lambda text: text.replace("40.062500 8 64 8 0 0", "40.062500 8 64 8 2 0"),
    lambda text: text.replace("40.062500 8 64 8 0 0", "40.262500 8 64 8 0 0"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("105")),
    lambda text: "\n".join(line for index, line in enumerate(text.splitlines()) if index % 2 == 0),
    lambda text: "",
])
def test_garbled_results_fail(tmp_path, garble):
    path = results(tmp_path / "ideal.txt")
    original = path.read_text()
    path.write_text(garble(original))
    assert path.read_text() != original
    done = run(IDEAL, path)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vrefh 1.225\n", ""),
    lambda text: text.replace("noise 2 0\n", ""),
    lambda text: text.replace("noise 2 0\n", "noise 2 0\nnoise 2 0\n"),
    lambda text: text.replace("noise 2 0\n", "noise 2 0 0\n"),
    lambda text: text.replace("noise 2 0\n", "noise 2 zero\n"),
    lambda text: text.replace("noise 2 0\n", "noise 4 0\n"),
    lambda text: text.replace("sampling_residue 0\n", "sampling_residu 0\n"),
    lambda text: text.replace("comparator_delay 1 1.0 5.0", "comparator_delay 2 1.0 5.0"),
    lambda text: text.replace(" 0.612500000", "", 1),
])
def test_garbled_params_fail(tmp_path, garble):
    path = tmp_path / "garbled.params"
    path.write_text(garble(IDEAL.read_text()))
    assert path.read_text() != IDEAL.read_text()
    done = run(path, results(tmp_path / "ideal.txt"))
    assert done.returncode != 0
    assert done.stdout == ""


def test_comments_are_read_as_comments(tmp_path):
    path = tmp_path / "commented.params"
    path.write_text("# model parameters\n" + IDEAL.read_text().replace("vrefl 0.375", "vrefl 0.375  # V"))
    done = run(path, results(tmp_path / "ideal.txt"))
    assert done.returncode == 0, done.stderr
