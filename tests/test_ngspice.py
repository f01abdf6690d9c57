import math

import numpy as np
import pytest

from hulref.ngspice import NgspiceError, Session, is_error_line

DIVIDER = [
    "* divider and RC",
    "V1 in 0 dc 3.3 ac 1",
    "R1 in mid 10k",
    "R2 mid 0 20k",
    "R3 in out 1k",
    "C1 out 0 1u",
    ".end",
]


@pytest.fixture(scope="module")
def session():
    session = Session()
    session.circuit(DIVIDER)
    return session


def test_op_voltage(session):
    session.command("op")
    assert session.vector("v(mid)")[0] == pytest.approx(2.2, rel=1e-9)
    assert session.vector("mid")[0] == pytest.approx(2.2, rel=1e-9)
    # Current into the + terminal of V1
    assert session.vector("i(v1)")[0] == pytest.approx(-3.3 / 30e3, rel=1e-9)


def test_ac_magnitude(session):
    session.command("ac dec 1 10 10k")
    frequency = session.vector("frequency").real
    out = session.vector("v(out)")
    assert np.iscomplexobj(out)
    corner = 1 / (2 * math.pi * 1e3 * 1e-6)
    expected = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    assert np.allclose(np.abs(out), expected, rtol=1e-6)
    index = list(np.round(frequency)).index(1000.0)
    assert abs(out[index]) == pytest.approx(0.157, abs=1e-3)


def test_alter_and_rerun(session):
    session.command("alter v1 dc=1.5")
    session.command("op")
    assert session.vector("v(mid)")[0] == pytest.approx(1.0, rel=1e-9)
    session.command("alter v1 dc=3.3")


def test_output_is_captured(session):
    lines = session.command("echo marker_line")
    assert lines == ["marker_line"]


@pytest.mark.parametrize("text", ["alter vnone dc=1", "nosuchcommand", "print v(nonesuch)"])
def test_bad_command_raises(session, text):
    with pytest.raises(NgspiceError):
        session.command(text)


def test_missing_vector_raises(session):
    session.command("op")
    with pytest.raises(NgspiceError):
        session.vector("v(nonesuch)")


def test_bad_circuit_raises():
    session = Session()
    with pytest.raises(NgspiceError):
        session.circuit(["* bad", "X1 a b nosuchsubckt", "R1 a 0 1k", ".end"])


def test_error_lines():
    assert is_error_line("Error: no such vector x")
    assert is_error_line("error on line 3")
    assert is_error_line("tran simulation(s) aborted")
    assert not is_error_line("Doing analysis at TEMP = 27.000000")
    assert not is_error_line("Warning: singular matrix avoided")
