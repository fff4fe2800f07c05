import numpy as np
import pytest
import skrf

from athwartcap import touchstone
from athwartcap.touchstone import TouchstoneError


def random_s(ports, count=3, seed=5):
    generator = np.random.default_rng(seed)
    return generator.normal(size=(count, ports, ports)) + 1j * generator.normal(size=(count, ports, ports))


FREQUENCY = np.array([100e3, 1e9, 2.45e9])


# ROUND TRIP AND A SECOND READER

@pytest.mark.parametrize("ports", [1, 2, 3, 4, 5])
def test_round_trip_and_scikit_rf_reads_the_same(tmp_path, ports):
    path = tmp_path / f"case.s{ports}p"
    s = random_s(ports)
    touchstone.write(path, FREQUENCY, s, comment="round trip")
    frequency, read, z0 = touchstone.read(path)
    assert np.array_equal(frequency, FREQUENCY)
    assert np.allclose(read, s, rtol=1e-11)
    assert z0 == 50.0
    network = skrf.Network(str(path))
    assert np.allclose(network.s, s, rtol=1e-11)
    assert np.allclose(network.f, FREQUENCY)


def test_two_port_is_written_column_by_column(tmp_path):
    path = tmp_path / "order.s2p"
    s = np.array([[[11, 12], [21, 22]]], complex)
    touchstone.write(path, [1e9], s)
    data = path.read_text().splitlines()[-1].split()
    assert [float(word) for word in data[1::2]] == [11, 21, 12, 22]


def test_four_port_is_written_row_by_row(tmp_path):
    path = tmp_path / "order.s4p"
    s = (10 * np.arange(1, 5)[:, None] + np.arange(1, 5)[None, :]).astype(complex)[None]
    touchstone.write(path, [1e9], s)
    lines = path.read_text().splitlines()[-4:]
    assert [float(word) for word in lines[1].split()[0::2]] == [21, 22, 23, 24]


def test_magnitude_angle_and_decibel_by_hand(tmp_path):
    # S11 = 0.5 at 90 degrees, S21 = 20 dB at 180 degrees, in GHz
    (tmp_path / "ma.s2p").write_text("# GHz S MA R 75\n2.45 0.5 90 10 180 0.1 0 0.2 -90\n")
    (tmp_path / "db.s2p").write_text("# GHz S DB R 75\n2.45 -6.0206 90 20 180 -20 0 -13.9794 -90\n")
    for name in ("ma.s2p", "db.s2p"):
        frequency, s, z0 = touchstone.read(tmp_path / name)
        assert frequency[0] == pytest.approx(2.45e9)
        assert z0 == 75.0
        assert s[0, 0, 0] == pytest.approx(0.5j, abs=1e-5)
        assert s[0, 1, 0] == pytest.approx(-10.0, abs=1e-5)
        assert s[0, 0, 1] == pytest.approx(0.1, abs=1e-5)
        assert s[0, 1, 1] == pytest.approx(-0.2j, abs=1e-5)


def test_default_option_line_is_ghz_magnitude_angle(tmp_path):
    (tmp_path / "plain.s1p").write_text("# \n1 0.5 0\n")
    frequency, s, _ = touchstone.read(tmp_path / "plain.s1p")
    assert frequency[0] == 1e9
    assert s[0, 0, 0] == pytest.approx(0.5)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="missing file"):
        touchstone.read(tmp_path / "absent.s4p")


@pytest.mark.parametrize("name", ["case.txt", "case.s0p", "case.sp"])
def test_name_without_port_count_fails(tmp_path, name):
    (tmp_path / name).write_text("# Hz S RI R 50\n")
    with pytest.raises(TouchstoneError, match=".sNp"):
        touchstone.read(tmp_path / name)


@pytest.mark.parametrize("header, phrase", [
    ("# Hz S XY R 50", "unknown option"),
    ("# Hz Y RI R 50", "only S-parameters"),
    ("# Hz S RI R fifty", "not a number"),
    ("# Hz S RI R -50", "not positive"),
    ("", "data before the option line"),
])
def test_garbled_header_fails(tmp_path, header, phrase):
    (tmp_path / "bad.s1p").write_text(f"{header}\n1e9 0.5 0\n")
    with pytest.raises(TouchstoneError, match=phrase):
        touchstone.read(tmp_path / "bad.s1p")


def test_no_option_line_fails(tmp_path):
    (tmp_path / "bad.s1p").write_text("! only a comment\n")
    with pytest.raises(TouchstoneError, match="no option line"):
        touchstone.read(tmp_path / "bad.s1p")


def test_second_option_line_fails(tmp_path):
    (tmp_path / "bad.s1p").write_text("# Hz S RI R 50\n# Hz S RI R 50\n1e9 0.5 0\n")
    with pytest.raises(TouchstoneError, match="second option line"):
        touchstone.read(tmp_path / "bad.s1p")


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "bad.s4p"
    touchstone.write(path, FREQUENCY, random_s(4))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="numbers"):
        touchstone.read(path)


def test_extra_column_fails(tmp_path):
    path = tmp_path / "bad.s2p"
    touchstone.write(path, FREQUENCY, random_s(2))
    lines = path.read_text().splitlines()
    lines[-1] += " 0.0 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="numbers"):
        touchstone.read(path)


def test_truncated_point_fails(tmp_path):
    path = tmp_path / "bad.s4p"
    touchstone.write(path, FREQUENCY, random_s(4))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TouchstoneError, match="whole count"):
        touchstone.read(path)


@pytest.mark.parametrize("word, phrase", [("abc", "not a number"), ("nan", "not finite"), ("inf", "not finite")])
def test_bad_value_fails(tmp_path, word, phrase):
    (tmp_path / "bad.s1p").write_text(f"# Hz S RI R 50\n1e9 {word} 0\n")
    with pytest.raises(TouchstoneError, match=phrase):
        touchstone.read(tmp_path / "bad.s1p")


def test_falling_frequency_fails(tmp_path):
    (tmp_path / "bad.s1p").write_text("# Hz S RI R 50\n2e9 0.5 0\n1e9 0.5 0\n")
    with pytest.raises(TouchstoneError, match="do not rise"):
        touchstone.read(tmp_path / "bad.s1p")


def test_empty_data_fails(tmp_path):
    (tmp_path / "bad.s1p").write_text("# Hz S RI R 50\n")
    with pytest.raises(TouchstoneError, match="no data"):
        touchstone.read(tmp_path / "bad.s1p")


def test_version_two_fails(tmp_path):
    (tmp_path / "bad.s1p").write_text("[Version] 2.0\n# Hz S RI R 50\n")
    with pytest.raises(TouchstoneError, match="version 2"):
        touchstone.read(tmp_path / "bad.s1p")


def test_write_with_the_wrong_shape_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="shape"):
        touchstone.write(tmp_path / "bad.s4p", FREQUENCY, random_s(2))


def test_bytes_that_are_not_ascii_fail_with_their_line(tmp_path):
    path = tmp_path / "bad.s1p"
    path.write_bytes(b"# Hz S RI R 50\n1e9 0.5 0\n2e9 0.5\xb50\n")
    with pytest.raises(TouchstoneError, match=r"bad.s1p line 3: byte 0xb5 at column 8 is not ASCII text"):
        touchstone.read(path)


def test_bytes_that_are_not_ascii_in_a_comment_are_read(tmp_path):
    path = tmp_path / "note.s1p"
    path.write_bytes("! 5 \u00b5m line\n# Hz S RI R 50\n1e9 0.5 0 ! \u00b5\n".encode())
    frequency, s, _ = touchstone.read(path)
    assert frequency[0] == 1e9 and s[0, 0, 0] == 0.5


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, content):
    (tmp_path / "bad.s1p").write_text(content)
    with pytest.raises(TouchstoneError, match="bad.s1p is empty"):
        touchstone.read(tmp_path / "bad.s1p")


def test_falling_frequency_names_its_line(tmp_path):
    path = tmp_path / "bad.s4p"
    touchstone.write(path, FREQUENCY, random_s(4))
    lines = path.read_text().splitlines()
    # the header line, then four lines a point: the third point starts on line 10
    lines[9] = lines[9].replace(lines[9].split()[0], "5.0e+08", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="bad.s4p line 10: frequencies do not rise"):
        touchstone.read(path)


def test_truncated_point_names_the_last_line(tmp_path):
    (tmp_path / "bad.s1p").write_text("# Hz S RI R 50\n1e9 0.5 0\n2e9 0.5\n")
    with pytest.raises(TouchstoneError, match="bad.s1p line 3"):
        touchstone.read(tmp_path / "bad.s1p")
