import math

import pytest

from wesel.settle import (
    COARSE_BAND,
    FINE_BAND,
    LSB,
    WIDTHS,
    InvalidRun,
    WaveformError,
    figures,
    main,
    measure,
    read_waveform,
)

VDDD = 1.2
HEADER = "time v(out) v(c7) v(c6) v(c1) v(c0)"
SEQUENCE = [0, 255, 0, 1, 0, 3, 0, 127, 128]


def bits(code):
    return [VDDD * bool(code & 128), VDDD * bool(code & 64), VDDD * bool(code & 2), VDDD * bool(code & 1)]


def waveform(codes=SEQUENCE, taus=None, hold=3e-6, start=2e-6, step=1e-9, creep=None, overshoot=None):
    """wrdata lines of an OUT that settles exponentially after every code edge."""
    taus = taus or [50e-9] * (len(codes) - 1)
    edges = [start + index * hold for index in range(len(codes) - 1)]
    end = edges[-1] + hold
    lines = [HEADER]
    level = codes[0] * LSB
    segment = -1
    count = int(round(end / step))
    for index in range(count + 1):
        time = index * step
        while segment + 1 < len(edges) and time >= edges[segment + 1]:
            segment += 1
            level_at_edge = value if index else level
        code = codes[segment + 1]
        if segment < 0:
            value = level
        else:
            final = code * LSB
            since = time - edges[segment]
            value = final + (level_at_edge - final) * math.exp(-since / taus[segment])
            if overshoot and segment == overshoot[0]:
                value += overshoot[1] * math.exp(-since / 200e-9) * math.sin(since / 100e-9)
            if creep and segment == creep[0]:
                value += creep[1] * since / hold
        lines.append(" ".join(f"{number:.9e}" for number in [time, value, *bits(code)]))
    return lines


def settle_times(lines):
    time, columns = read_waveform(lines)
    return measure(time, columns)


def test_exponential_step_has_known_settling_time():
    edges = settle_times(waveform())
    rise = edges[0]
    assert (rise.start, rise.end) == (0, 255)
    assert rise.coarse_s == pytest.approx(50e-9 * math.log(255 * LSB / COARSE_BAND), abs=1e-9)
    assert rise.fine_s == pytest.approx(50e-9 * math.log(255 * LSB / FINE_BAND), abs=1e-9)
    assert rise.level == pytest.approx(255 * LSB, rel=1e-9)


def test_one_code_step_inside_the_coarse_band_settles_at_once():
    edges = settle_times(waveform())
    up = [edge for edge in edges if (edge.start, edge.end) == (0, 1)][0]
    assert up.coarse_s == pytest.approx(50e-9 * math.log(LSB / COARSE_BAND), abs=1e-9)
    assert up.fine_s == pytest.approx(50e-9 * math.log(LSB / FINE_BAND), abs=1e-9)


@pytest.mark.parametrize("up, down", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_code_zero_figure_is_the_slowest_edge_in_either_order(up, down):
    taus = [10e-9] * 8
    taus[2], taus[5] = up, down
    result = figures(settle_times(waveform(taus=taus)))
    slowest = max(up * math.log(LSB / COARSE_BAND), down * math.log(3 * LSB / COARSE_BAND))
    assert result["settle_code0_ns"] == pytest.approx(slowest * 1e9, abs=1)


def test_fine_figure_takes_every_edge():
    taus = [10e-9] * 8
    taus[7] = 200e-9
    result = figures(settle_times(waveform(taus=taus)))
    assert result["settle_fine_ns"] == pytest.approx(200 * math.log(LSB / FINE_BAND), abs=2)
    assert result["settle_code0_ns"] == pytest.approx(10 * math.log(255 * LSB / COARSE_BAND), abs=1)


@pytest.mark.parametrize("rise, fall", [(100e-9, 60e-9), (60e-9, 100e-9)])
def test_full_scale_figure_is_the_slower_of_rise_and_fall(rise, fall):
    taus = [rise, fall] + [10e-9] * 6
    result = figures(settle_times(waveform(taus=taus)))
    assert result["settle_ns"] == pytest.approx(100 * math.log(255 * LSB / COARSE_BAND), abs=1)


def test_overshoot_of_the_rise_is_read_against_the_final_level():
    taus = [5e-9] * 8
    edges = settle_times(waveform(taus=taus, overshoot=(0, 20e-3)))
    times = [n * 1e-9 for n in range(3000)]
    peak = max(20e-3 * math.exp(-t / 200e-9) * math.sin(t / 100e-9) - 255 * LSB * math.exp(-t / 5e-9) for t in times)
    assert edges[0].overshoot_v == pytest.approx(peak, abs=0.1e-3)
    assert figures(edges)["overshoot_mv"] == pytest.approx(peak * 1e3, abs=0.1)


def test_output_that_still_moves_voids_the_run():
    with pytest.raises(InvalidRun, match="still moves"):
        settle_times(waveform(creep=(1, 0.2 * LSB)))


def test_slow_creep_below_the_limit_is_kept():
    edges = settle_times(waveform(creep=(1, 0.1 * LSB)))
    assert edges[1].level == pytest.approx(0.1 * LSB, abs=1e-6)


def test_hold_shorter_than_two_microseconds_is_invalid():
    with pytest.raises(InvalidRun, match="shorter"):
        settle_times(waveform(hold=1.5e-6))


def test_missing_full_scale_edge_is_an_error():
    with pytest.raises(WaveformError, match="full-scale"):
        figures(settle_times(waveform(codes=[0, 1, 0, 3, 0])))


def test_missing_vector_is_an_error():
    lines = [line.rsplit(" ", 1)[0] for line in waveform()]
    lines[0] = "time v(out) v(c7) v(c6) v(c1)"
    with pytest.raises(WaveformError, match="v\\(c0\\)"):
        read_waveform(lines)


@pytest.mark.parametrize("garbled", ["1.0e-6 0.1 0 0 0", "1.0e-6 0.1 0 0 x 0"])
def test_garbled_line_is_an_error(garbled):
    lines = waveform()
    lines.insert(100, garbled)
    with pytest.raises(WaveformError):
        read_waveform(lines)


def test_empty_file_is_an_error():
    with pytest.raises(WaveformError):
        read_waveform([])


def test_command_prints_figures(tmp_path, capsys):
    (tmp_path / "settle.dat").write_text("\n".join(waveform()) + "\n")
    assert main([str(tmp_path / "settle.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(255 * LSB / COARSE_BAND), abs=1)
    assert set(printed) == {"settle_ns", "settle_code0_ns", "settle_fine_ns", "overshoot_mv"}


def test_command_fails_without_waveform(tmp_path):
    assert main([str(tmp_path / "absent.dat")]) == 1


def test_command_reads_another_vector(tmp_path, capsys):
    lines = waveform()
    lines[0] = lines[0].replace("v(out)", "v(atest)")
    (tmp_path / "settle.dat").write_text("\n".join(lines) + "\n")
    assert main([str(tmp_path / "settle.dat")]) == 1
    assert main([str(tmp_path / "settle.dat"), "--output", "v(atest)"]) == 0


LSB10 = 1.2 / 1024
HEADER10 = "time v(out) " + " ".join(f"v(c{line})" for line in range(13, -1, -1))
SEQUENCE10 = [0, 1023, 0, 1, 0, 12, 0, 511, 512]
# decoder rank of the leg at positions 0 to 6, which lines c7 to c13 drive
LEG_RANKS = [6, 4, 2, 0, 1, 3, 5]


def lines10(code):
    legs = [VDDD * (code >> 7 > rank) for rank in reversed(LEG_RANKS)]
    return legs + [VDDD * bool(code & 1 << bit) for bit in range(6, -1, -1)]


def waveform10(codes=SEQUENCE10, taus=None, hold=3e-6, start=2e-6, step=1e-9, creep=None):
    taus = taus or [50e-9] * (len(codes) - 1)
    edges = [start + index * hold for index in range(len(codes) - 1)]
    lines = [HEADER10]
    level = value = codes[0] * LSB10
    segment = -1
    for index in range(int(round((edges[-1] + hold) / step)) + 1):
        time = index * step
        while segment + 1 < len(edges) and time >= edges[segment + 1]:
            segment += 1
            level = value
        code = codes[segment + 1]
        if segment >= 0:
            since = time - edges[segment]
            value = code * LSB10 + (level - code * LSB10) * math.exp(-since / taus[segment])
            if creep and segment == creep[0]:
                value += creep[1] * since / hold
        lines.append(" ".join(f"{number:.9e}" for number in [time, value, *lines10(code)]))
    return lines


def settle_times10(lines):
    time, columns = read_waveform(lines, width=WIDTHS[10])
    return measure(time, columns, width=WIDTHS[10])


def test_ten_bit_lines_give_every_code_of_the_sequence():
    edges = settle_times10(waveform10())
    assert [(edge.start, edge.end) for edge in edges] == list(zip(SEQUENCE10, SEQUENCE10[1:]))


def test_ten_bit_full_scale_settles_to_half_its_own_lsb():
    edges = settle_times10(waveform10())
    assert edges[0].coarse_s == pytest.approx(50e-9 * math.log(1023 / 0.5), abs=1e-9)
    assert edges[0].level == pytest.approx(1023 * LSB10, rel=1e-9)
    assert math.isnan(edges[0].fine_s)


@pytest.mark.parametrize("rise, fall", [(100e-9, 60e-9), (60e-9, 100e-9)])
def test_ten_bit_full_scale_figure_is_the_slower_of_rise_and_fall(rise, fall):
    taus = [rise, fall] + [10e-9] * 6
    result = figures(settle_times10(waveform10(taus=taus)), WIDTHS[10])
    assert result["settle_ns"] == pytest.approx(100 * math.log(1023 / 0.5), abs=1)


def test_ten_bit_code_zero_figure_takes_the_slowest_edge_at_code_zero():
    taus = [10e-9] * 8
    taus[4] = 150e-9
    taus[7] = 400e-9
    result = figures(settle_times10(waveform10(taus=taus)), WIDTHS[10])
    assert result["settle_code0_ns"] == pytest.approx(150 * math.log(12 / 0.5), abs=1)


def test_ten_bit_creep_is_judged_in_its_own_lsb():
    with pytest.raises(InvalidRun, match="still moves by 0.067 LSB"):
        settle_times10(waveform10(creep=(1, 0.2 * LSB10)))
    edges = settle_times10(waveform10(creep=(1, 0.1 * LSB10)))
    assert edges[1].level == pytest.approx(0.1 * LSB10, abs=1e-6)


def test_ten_bit_missing_leg_line_is_an_error():
    lines = waveform10(codes=[0, 1023, 0], hold=2e-6)
    names = lines[0].split()
    dropped = names.index("v(c9)")
    lines = [" ".join(field for index, field in enumerate(line.split()) if index != dropped) for line in lines]
    with pytest.raises(WaveformError, match="v\\(c9\\)"):
        read_waveform(lines, width=WIDTHS[10])


def test_ten_bit_command_prints_its_three_figures(tmp_path, capsys):
    (tmp_path / "settle.dat").write_text("\n".join(waveform10()) + "\n")
    assert main([str(tmp_path / "settle.dat"), "--bits", "10"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(printed) == {"settle_ns", "settle_code0_ns", "overshoot_mv"}
    assert float(printed["settle_ns"]) == pytest.approx(50 * math.log(1023 / 0.5), abs=1)
    assert "edge 511 to 512" in out


def test_ten_bit_run_read_as_eight_bits_is_refused(tmp_path, capsys):
    (tmp_path / "settle.dat").write_text("\n".join(waveform10()) + "\n")
    assert main([str(tmp_path / "settle.dat")]) == 1
    assert "another width" in capsys.readouterr().err
