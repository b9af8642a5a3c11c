import tomllib

import pytest

from conftest import ROOT
from shimtile import model

IDEAL = [2 ** k / 128 for k in range(7)]


def with_msb(error_lsb):
    gains = list(IDEAL)
    gains[6] = (64 + error_lsb) / 128
    return model.Converter(gains).linearity()


def test_ideal_array():
    result = model.Converter(model.cdac7().gains()).linearity()
    assert result.dnl_max < 0.01 and result.inl_max < 0.01
    assert result.offset_lsb == pytest.approx(0.0, abs=1e-9)
    assert result.msb_pass == 1
    assert model.cdac7().gains() == pytest.approx(IDEAL, rel=1e-12)


@pytest.mark.parametrize("alpha", [0.9, 0.8])
def test_top_parasitic_gives_no_nonlinearity(alpha):
    array = model.cdac7(top_parasitic=64 * (1 / alpha - 1))
    gains = array.gains()
    assert gains[6] == pytest.approx(alpha * 0.5, rel=1e-12)
    result = model.Converter(gains).linearity()
    assert result.dnl_max < 0.01 and result.inl_max < 0.01


def test_standard_offset_against_charge_conservation():
    # hand figure: the steps shrink by alpha = Ctot / (Ctot + Cp), the input
    # does not, so T1 sits at 32 - 31 alpha LSB where it belongs at 1 LSB
    cp = 0.2 * 64
    alpha = 64 / (64 + cp)
    hand = 31 * (1 - alpha)
    result = model.Converter(model.standard(6, top_parasitic=cp).gains()).linearity()
    assert result.offset_lsb == pytest.approx(hand, rel=1e-6)
    assert result.offset_lsb == pytest.approx(5.1667, abs=1e-3)


def test_msb_error_just_past_half_lsb():
    under = with_msb(0.50)
    past = with_msb(0.51)
    assert under.msb_dnl <= 0.5 and under.msb_pass == 1
    assert past.msb_dnl > 0.5 and past.msb_pass == 0
    # the error lands on code 64, not on 63
    assert abs(past.dnl_at(64)) > 0.5 > abs(past.dnl_at(63))


def from_widths(widths):
    transitions = [1.0]
    for width in widths:
        transitions.append(transitions[-1] + width)
    return model.linearity(transitions)


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "cdac7.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def bowed(step, sign):
    # as much added at codes 10 to 12 as is taken at 100 to 102, so the line
    # through T1 and T127 stays put and the INL is the running sum of the DNL
    widths = [1.0] * 126
    for code in (10, 11, 12):
        widths[code - 1] += sign * step
    for code in (100, 101, 102):
        widths[code - 1] -= sign * step
    return from_widths(widths)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_bow(sign):
    result = bowed(0.1, sign)
    assert result.lsb == pytest.approx(1.0, abs=1e-12)
    assert result.dnl_at(10) == pytest.approx(sign * 0.1, abs=1e-9)
    assert result.dnl_at(100) == pytest.approx(-sign * 0.1, abs=1e-9)
    assert result.dnl_max == pytest.approx(0.1, abs=1e-9)
    assert result.inl[12] == pytest.approx(sign * 0.3, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert result.inl_max == pytest.approx(0.3, abs=1e-9)
    assert result.inl_max <= row_limit("inl")


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_just_past_the_row(sign):
    result = bowed(0.17, sign)
    assert result.dnl_max == pytest.approx(0.17, abs=1e-9)
    assert result.inl_max == pytest.approx(0.51, abs=1e-9)
    assert result.inl_max > row_limit("inl")


def msb_case(code, width):
    widths = [1.0] * 126
    widths[code - 1] = width
    widths[0] += 1.0 - width
    return from_widths(widths)


@pytest.mark.parametrize("code", [63, 64])
@pytest.mark.parametrize("error", [0.5, -0.5])
def test_msb_figure_at_exactly_half_an_lsb(code, error):
    # every width is a multiple of 2^-20, so the transitions, the LSB and the
    # DNL are exact in binary and the row's 0.5 is met with no tolerance
    exact = msb_case(code, 1.0 + error)
    assert exact.lsb == 1.0 and exact.dnl_at(code) == error
    assert exact.msb_dnl == 0.5 and exact.msb_pass == 1
    past = msb_case(code, 1.0 + error + (2 ** -20 if error > 0 else -2 ** -20))
    assert past.msb_dnl == 0.5 + 2 ** -20 and past.msb_pass == 0


def test_dropped_msb_unit():
    units = [1.0] * 67
    units[62] = 0.0
    array = model.cdac7(units=units)
    result = model.Converter(array.gains()).linearity()
    assert result.dnl_at(64) == pytest.approx(-1.0, abs=1e-6)
    assert result.dnl_at(65) == pytest.approx(-1.0, abs=1e-6)
    assert result.msb_pass == 0


@pytest.mark.parametrize("first,second", [(-0.3, 0.45), (0.45, -0.3), (-0.55, 0.2), (0.2, -0.55)])
def test_worse_of_codes_63_and_64(first, second):
    widths = [1.0] * 126
    widths[62] += first
    widths[63] += second
    widths[0] -= first + second
    transitions = [1.0]
    for width in widths:
        transitions.append(transitions[-1] + width)
    result = model.linearity(transitions)
    assert result.dnl_at(63) == pytest.approx(first, abs=1e-9)
    assert result.dnl_at(64) == pytest.approx(second, abs=1e-9)
    assert result.msb_dnl == pytest.approx(max(abs(first), abs(second)), abs=1e-9)


def test_ramp_that_ends_inside_code_127():
    converter = model.Converter(model.cdac7(split_parasitic=0.1).gains())
    exact = converter.transitions()
    step = 1 / 128 / 64
    inputs = [-0.01 + i * step for i in range(int(1.03 / step))]
    codes = [converter.code(x) for x in inputs]
    last = codes.index(127) + 3
    short = model.transitions_from_ramp(inputs[:last], codes[:last], 7)
    long = model.transitions_from_ramp(inputs, codes, 7)
    assert short == long
    figures = model.linearity(short)
    reference = model.linearity(exact)
    assert figures.dnl_max == pytest.approx(reference.dnl_max, abs=2 * 64 * step)
    with pytest.raises(model.ModelError):
        model.transitions_from_ramp(inputs[:last - 5], codes[:last - 5], 7)


def test_split_parasitic_harms_linearity():
    figures = [model.Converter(model.cdac7(split_parasitic=p).gains()).linearity().dnl_max
               for p in (0.0, 0.05, 0.1, 0.2, 0.4)]
    assert figures == sorted(figures) and figures[0] < 0.01
    assert figures[3] == pytest.approx(0.09, abs=0.005)


def test_weight_file(tmp_path):
    path = tmp_path / "weights"
    path.write_text("# bit 0 first\n" + "\n".join(str(g) for g in IDEAL) + "\n")
    assert model.read_gains(path) == IDEAL


@pytest.mark.parametrize("text", ["", "# only a comment\n", "0.1\nabc\n", "0.1\n-0.2\n", "0.5\n", "nan\n0.1\n"])
def test_garbled_weight_file(tmp_path, text):
    path = tmp_path / "weights"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_gains(path)


def test_missing_weight_file(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_gains(tmp_path / "weights")


@pytest.mark.parametrize("gains", [[0.5], [0.25, "0.5"], [0.25, None], [0.25, True]])
def test_bad_gains(gains):
    with pytest.raises(model.ModelError):
        model.Converter(gains)


def test_bad_arrays():
    with pytest.raises(model.ModelError):
        model.cdac7(units=[1.0] * 66)
    with pytest.raises(model.ModelError):
        model.Array(2).add("b0", "top", -1.0)
    with pytest.raises(model.ModelError):
        model.Array(2).add("b0", "top", 1.0).gains()


def test_transitions_out_of_order():
    with pytest.raises(model.ModelError):
        model.linearity([1.0, 3.0, 2.0, 4.0])
    with pytest.raises(model.ModelError):
        model.linearity([1.0, 1.0, 1.0])


def test_bridge_gain_of_thesis():
    # equation 3.15: with Cb = Cu every step is 2^k / (2^n - 1) of vref
    gains = model.binary_split_two(6).gains()
    assert gains == pytest.approx([2 ** k / 63 for k in range(6)], rel=1e-9)


@pytest.mark.parametrize("builder,count", [(model.linear_split_two, 25), (model.binary_split_two, 19)])
def test_parasitics_follow_the_units(builder, count):
    # every unit and its parasitic twice as large leaves every gain as it was
    nominal = builder(6, 0.2).gains()
    doubled = builder(6, 0.2, units=[2.0] * count).gains()
    assert doubled == pytest.approx(nominal, rel=1e-12)
