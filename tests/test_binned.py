import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import binned  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"


def signoff_deck(process="ff", rescap="low"):
    """The head of a run.sp as signoff writes it, then the bench."""
    return "\n".join([
        f"* run at {process}, 1.98 V, 70 C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{rescap}.spice",
        f".include {KIT}/continuous/models_fet.spice",
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
        ".option seed=1",
        ".temp 70.0",
        ".param vdd=1.98",
        ".include cells.spice",
        "Vdd vdd 0 {vdd}",
        ".endc",
        ".param MC_MM_SWITCH=0",
        ".param mismatch_factor=1",
        ".end",
    ])


# KNOWN ANSWERS
def test_library_lines_become_one_lib_call_of_the_same_process():
    deck, process = binned.swap_library(signoff_deck("fs"), kit_lib="KIT/sky130.lib.spice")
    assert process == "fs"
    lines = deck.split("\n")
    assert lines[1] == ".lib KIT/sky130.lib.spice fs"
    assert not any("combined" in line for line in lines)
    assert [line for line in lines if "MC_MM_SWITCH" in line] == [".param MC_MM_SWITCH=0"]
    # everything else is kept, in order
    assert lines[0] == "* run at fs, 1.98 V, 70 C"
    assert lines[2:] == signoff_deck("fs").split("\n")[12:]


def test_figures_are_read_from_echo_lines_only():
    log = ("i_first             =  5.553949e-07 from=  5.061000e-07 to=  6.065444e-07\n"
           "bits_wrong = 0\ni_standby_ua = 0.555395\nwindow_disagreement_pct = 5.9e-01\n")
    assert binned.figures(log) == {"bits_wrong": 0.0, "i_standby_ua": 0.555395, "window_disagreement_pct": 0.59}


# GARBLED INPUT
def test_deck_without_model_lines_is_refused():
    with pytest.raises(ValueError, match="no model lines"):
        binned.swap_library("* title\nVdd vdd 0 1.8\n.end")


def test_split_model_block_is_refused():
    lines = signoff_deck().split("\n")
    lines.insert(8, "R1 a b 1k")
    with pytest.raises(ValueError, match="not one block"):
        binned.swap_library("\n".join(lines))


def test_process_that_disagrees_with_the_corner_is_refused():
    deck = signoff_deck("ff").replace("corners/ff.spice", "corners/ss.spice")
    with pytest.raises(ValueError, match="process not clear"):
        binned.swap_library(deck)


def test_deck_that_already_has_a_lib_call_is_refused():
    with pytest.raises(ValueError, match="already"):
        binned.swap_library(signoff_deck() + "\n.lib other.lib tt")


def test_log_with_an_error_or_no_figures_is_refused():
    with pytest.raises(RuntimeError):
        binned.checked("i_standby_ua = 0.5\nError: measure i_first failed\n", "run")
    with pytest.raises(RuntimeError):
        binned.checked("No. of Data Rows : 2906\n", "run")
    assert binned.checked("bits_wrong = 0\n", "run") == {"bits_wrong": 0.0}
