import pytest

from wesel.linearity import InvalidRun, RecordError, endpoint_error, linearity, main, read_records

VREF = 1.2
LSB = VREF / 256


def ideal(step=0.0, at=100, scale=1.0, offset=0.0):
    return {code: offset + (code * scale + (step if code >= at else 0.0)) * LSB for code in range(256)}


def lines(records):
    return [f"{code} {volts:.9f}\n" for code, volts in records.items()]


def test_ideal_ladder_reads_zero():
    result = linearity(ideal(), VREF)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-9)
    assert result.offset_lsb == pytest.approx(0, abs=1e-9)
    assert result.gain_error_lsb == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_one_step_error(step):
    fitted = 1 + step / 249
    result = linearity(ideal(step=step), VREF)
    assert result.worst_dnl_code == 99
    assert result.dnl_lsb == pytest.approx(abs((1 + step) / fitted - 1), abs=1e-6)
    assert result.worst_inl_code == 100
    assert result.inl_lsb == pytest.approx(abs(step) * 152 / 249 / fitted, abs=1e-6)


def test_reversed_order_gives_same_figures():
    records = ideal(step=0.3)
    forward = linearity(read_records(lines(records)), VREF)
    backward = linearity(read_records(reversed(lines(records))), VREF)
    assert backward == forward


def test_offset_and_gain_error():
    result = linearity(ideal(scale=1.01, offset=0.002), VREF)
    assert result.offset_lsb == pytest.approx(0.002 / LSB, rel=1e-6)
    assert result.gain_error_lsb == pytest.approx(2.56, rel=1e-6)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)


def test_missing_code_is_an_error():
    records = ideal()
    del records[50]
    with pytest.raises(RecordError, match="50"):
        linearity(records, VREF)


def test_duplicated_code_is_an_error():
    text = lines(ideal()) + ["17 0.0800\n"]
    with pytest.raises(RecordError, match="code 17 appears twice"):
        read_records(text)


@pytest.mark.parametrize("garbled", ["17 0.08 0.09\n", "seventeen 0.08\n", "17 0.0.8\n", "300 0.08\n", "17 nan\n"])
def test_garbled_line_is_an_error(garbled):
    text = lines(ideal())
    text[17] = garbled
    with pytest.raises(RecordError):
        read_records(text)


def test_falling_transfer_is_invalid():
    falling = {code: (255 - code) * LSB for code in range(256)}
    with pytest.raises(InvalidRun):
        linearity(falling, VREF)
    with pytest.raises(InvalidRun):
        endpoint_error(falling, VREF)


def test_half_span_is_invalid():
    with pytest.raises(InvalidRun):
        endpoint_error(ideal(scale=0.5), VREF)


def test_endpoint_error_on_a_few_codes():
    records = {3: 3 * LSB, 120: 120.4 * LSB, 130: 129.75 * LSB, 252: 252 * LSB}
    assert endpoint_error(records, VREF) == pytest.approx(0.4, abs=1e-9)


FUNC_CODES = (3, 252, 17, 64, 100, 160, 200, 240, 124, 125, 126, 127, 128, 129, 130, 131, 132)


def func_records(errors):
    return {code: (code + errors.get(code, 0.0)) * LSB for code in FUNC_CODES}


# worst error negative or positive, at a low or a high code, with the other sign smaller
@pytest.mark.parametrize("errors, worst", [
    ({17: -0.7, 64: 0.2, 240: 0.4, 131: -0.1}, "0.70000"),
    ({17: 0.7, 64: -0.2, 240: -0.4, 131: 0.1}, "0.70000"),
    ({17: 0.4, 128: -0.2, 200: 0.1, 240: -0.6}, "0.60000"),
    ({17: -0.4, 128: 0.2, 200: -0.1, 240: 0.6}, "0.60000"),
])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_func_error_is_the_worst_magnitude(tmp_path, capsys, errors, worst, order):
    text = lines(func_records(errors))
    if order == "reversed":
        text.reverse()
    (tmp_path / "func.dat").write_text("".join(text))
    assert main(["func", str(tmp_path / "func.dat")]) == 0
    assert capsys.readouterr().out == f"err_lsb = {worst}\n"
    assert endpoint_error(read_records(text), VREF) == pytest.approx(float(worst), abs=1e-6)


def test_endpoint_error_needs_both_ends():
    with pytest.raises(RecordError, match="252"):
        endpoint_error({3: 3 * LSB, 128: 128 * LSB}, VREF)


def test_command_prints_figures(tmp_path, capsys):
    (tmp_path / "lin.dat").write_text("".join(lines(ideal(step=0.3))))
    assert main(["lin", str(tmp_path / "lin.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2984, abs=1e-4)


def test_command_fails_without_records(tmp_path):
    assert main(["lin", str(tmp_path / "absent.dat")]) == 1


LSB10 = VREF / 1024


def ideal10(step=0.0, at=400, scale=1.0):
    return {code: (code * scale + (step if code >= at else 0.0)) * LSB10 for code in range(1024)}


def test_ten_bit_ideal_ladder_reads_zero():
    result = linearity(ideal10(), VREF, bits=10)
    assert result.lsb_v == pytest.approx(1.171875e-3, rel=1e-12)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-9)
    assert min(result.inl) == 12 and max(result.inl) == 1008


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_ten_bit_one_step_error(step):
    fitted = 1 + step / 996
    result = linearity(ideal10(step=step), VREF, bits=10)
    assert result.worst_dnl_code == 399
    assert result.dnl_lsb == pytest.approx(abs((1 + step) / fitted - 1), abs=1e-6)
    assert result.worst_inl_code == 400
    assert result.inl_lsb == pytest.approx(abs(step) * 608 / 996 / fitted, abs=1e-6)


def test_ten_bit_gain_error():
    result = linearity(ideal10(scale=1.01), VREF, bits=10)
    assert result.gain_error_lsb == pytest.approx(10.24, rel=1e-6)


def test_ten_bit_codes_reach_1023():
    assert read_records(["1023 1.19\n"], bits=10) == {1023: 1.19}
    with pytest.raises(RecordError):
        read_records(["1024 1.19\n"], bits=10)
    with pytest.raises(RecordError):
        read_records(["300 0.35\n"])


def test_ten_bit_needs_its_own_ends():
    records = ideal10()
    del records[1008]
    with pytest.raises(RecordError, match="1008"):
        endpoint_error(records, VREF, bits=10)


def test_command_at_ten_bits(tmp_path, capsys):
    (tmp_path / "lin.dat").write_text("".join(lines(ideal10(step=0.3))))
    assert main(["lin", str(tmp_path / "lin.dat"), "--bits", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["inl_lsb", "dnl_lsb", "offset_lsb", "gain_error_lsb", "worst_inl_code",
                             "worst_dnl_code"]
    assert printed["worst_dnl_code"] == "399"
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2997, abs=1e-4)


def test_command_at_eight_bits_is_the_default(tmp_path, capsys):
    (tmp_path / "lin.dat").write_text("".join(lines(ideal(step=0.3))))
    assert main(["lin", str(tmp_path / "lin.dat")]) == 0
    default = capsys.readouterr().out
    assert main(["lin", str(tmp_path / "lin.dat"), "--bits", "8"]) == 0
    assert capsys.readouterr().out == default
