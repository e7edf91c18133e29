# ---------------------------------------------------------------------------
# test_post_buffer_error.py  buffer error figures of the hd3 post
# ---------------------------------------------------------------------------

import pytest

from test_post import assert_failed


def error_deck(errors, output=0.6, write_buffer=True, names="errp errn outp outn"):
    """Record whose buffers err by (fundamental V, third harmonic dBc) each."""
    (first_p, third_p), (first_n, third_n) = errors
    lines = [
        "hd3 bench stand-in with buffer errors",
        "vpin in 0 dc 0.05 sin(0.05 0.12 200k)",
        f"vop op 0 sin(1.5 {output} 200k)",
        f"von on 0 sin(1.5 {-output} 200k)",
        f"vep1 ep1 0 sin(0 {first_p} 200k 0 0 90)",
        f"vep ep ep1 sin(0 {output * 10 ** (third_p / 20):.9e} 600k)",
        f"ven1 en1 0 sin(0 {first_n} 200k 0 0 90)",
        f"ven en en1 sin(0 {output * 10 ** (third_n / 20):.9e} 600k)",
        "rload op on 1k",
        ".control",
        "tran 5n 50u 0 5n",
        "linearize",
        "let vout = v(op) - v(on)",
        "let vin = v(in)",
        "let errp = v(ep)",
        "let errn = v(en)",
        "let outp = v(op)",
        "let outn = v(on)",
        "write hd3.raw vout vin",
    ]
    if write_buffer:
        lines.append(f"write buffer.raw {names}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Known errors, worst of two sides in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [
    ((0.060, -50.0), (0.030, -62.0)),
    ((0.030, -62.0), (0.060, -50.0)),
])
def test_worst_buffer(simulate, post, errors):
    simulate(error_deck(errors))
    result = post("hd3", "--frequency", "200e3", "--buffer-error")
    assert result.returncode == 0, result.stderr
    assert result.figures["buffer_error_mv"] == pytest.approx(60.0, rel=1e-3)
    assert result.figures["buffer_error_h3_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_worst_taken_apart(simulate, post):
    # the larger error and the larger third harmonic sit in different buffers
    simulate(error_deck(((0.060, -62.0), (0.030, -50.0))))
    result = post("hd3", "--frequency", "200e3", "--buffer-error")
    assert result.returncode == 0, result.stderr
    assert result.figures["buffer_error_mv"] == pytest.approx(60.0, rel=1e-3)
    assert result.figures["buffer_error_h3_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_without_option(simulate, post):
    simulate(error_deck(((0.060, -50.0), (0.030, -62.0)), write_buffer=False))
    result = post("hd3", "--frequency", "200e3")
    assert result.returncode == 0, result.stderr
    assert "buffer_error_mv" not in result.figures


# ---------------------------------------------------------------------------
# Missing or garbled record
# ---------------------------------------------------------------------------

def test_missing_record_fails(simulate, post):
    simulate(error_deck(((0.060, -50.0), (0.030, -62.0)), write_buffer=False))
    assert_failed(post("hd3", "--frequency", "200e3", "--buffer-error"), "buffer.raw")


def test_missing_vector_fails(simulate, post):
    simulate(error_deck(((0.060, -50.0), (0.030, -62.0)), names="errp outp outn"))
    assert_failed(post("hd3", "--frequency", "200e3", "--buffer-error"), "errn")


def test_garbled_record_fails(simulate, post, tmp_path):
    simulate(error_deck(((0.060, -50.0), (0.030, -62.0))))
    raw = tmp_path / "buffer.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    assert_failed(post("hd3", "--frequency", "200e3", "--buffer-error"), "buffer.raw")
