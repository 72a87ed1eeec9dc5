import json

import pytest

from novolt import cli

OAI = ["arc", "OAI22xp33_ASAP7_75t_R", "B2", "Y", "--edge", "rise", "--slew", "20", "--load", "1.44"]
INVERTER = ["arc", "INVx1_ASAP7_75t_R", "A", "Y", "--edge", "rise", "--slew", "20", "--load", "2.88"]


def run(arguments, capsys):
    cli.main(arguments)
    return json.loads(capsys.readouterr().out)


def refusal(arguments, capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(arguments)
    message = str(stopped.value.code)
    assert message.startswith("novolt: ")
    assert "\n" not in message
    return message


# when conditions by value

@pytest.mark.parametrize("text", ["!B1&A1&!A2", "A1 & !A2 & !B1", "A1 A2' !B1", "!(A2 | B1) & A1"])
def test_when_is_matched_by_value(text, capsys):
    found = run(OAI + ["--when", text], capsys)
    assert found["when"] == "A1 & !A2 & !B1"


def test_when_that_several_states_meet_gives_the_slowest(capsys):
    every = [run(OAI + ["--when", when], capsys) for when in ("A1 & !A2 & !B1", "!A1 & A2 & !B1", "A1 & A2 & !B1")]
    found = run(OAI + ["--when", "!B1"], capsys)
    assert found["cell_fall"] == max(entry["cell_fall"] for entry in every)


@pytest.mark.parametrize("text, words", [
    ("A1 & (", "no Boolean expression"),
    ("A1 && B1", "no Boolean expression"),
    ("A1 & C", "names C, which is no side input"),
    ("B2 & A1", "names B2, which is no side input"),
    ("B1", "no side state of B2 to Y meets 'B1'"),
])
def test_garbled_or_unmet_when_is_refused(text, words, capsys):
    assert words in refusal(OAI + ["--when", text], capsys)


# bad option values

@pytest.mark.parametrize("option, value, words", [
    ("--slew", "-5", "--slew must be a finite number above 0, not '-5'"),
    ("--slew", "nan", "--slew must be a finite number above 0, not 'nan'"),
    ("--slew", "0", "--slew must be a finite number above 0, not '0'"),
    ("--load", "-0.1", "--load must be a finite number at least 0, not '-0.1'"),
    ("--load", "inf", "--load must be a finite number at least 0, not 'inf'"),
    ("--step", "0", "--step must be a finite number above 0, not '0'"),
    ("--step", "ten", "--step must be a finite number above 0, not 'ten'"),
])
def test_bad_number_is_named(option, value, words, capsys):
    arguments = list(INVERTER)
    if option in arguments:
        arguments[arguments.index(option) + 1] = value
    else:
        arguments += [option, value]
    assert words in refusal(arguments, capsys)


def test_step_that_does_not_divide_vdd_is_named(capsys):
    assert "does not divide VDD" in refusal(INVERTER + ["--step", "3"], capsys)


def test_unknown_kind_is_named(capsys):
    assert "has no cell NOKIND_ASAP7_75t_R" in refusal(["arc", "NOKIND_ASAP7_75t_R"] + INVERTER[2:], capsys)


def test_unknown_flavour_is_named(capsys):
    assert "INVx1_ASAP7_75t_XL is no ASAP7 cell" in refusal(["arc", "INVx1_ASAP7_75t_XL"] + INVERTER[2:], capsys)
