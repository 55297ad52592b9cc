import pytest

from pegarx import blocks

DECK = """Block deck
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=1.8
"""


def test_deck_moves_to_the_slow_hot_corner():
    print("slow_hot takes ss devices, wcs passives, 85 C and 1.71 V")
    text = blocks.at_corner(DECK, "slow_hot")
    assert ".lib cornerMOShv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".lib cornerHBT.lib hbt_wcs" in text
    assert ".temp 85" in text and ".param vdd=1.71" in text


def test_noise_deck_sets_its_own_temperature_parameter():
    text = blocks.at_corner(DECK.replace(".temp 27", ".param tdeck=27\n.temp {tdeck}"), "fast_cold")
    assert ".param tdeck=-20" in text and ".temp {tdeck}" in text
    assert ".lib cornerRES.lib res_bcs" in text and ".param vdd=1.89" in text


def test_unknown_corner_and_missing_temperature_fail():
    with pytest.raises(ValueError):
        blocks.at_corner(DECK, "nokit_corner")
    with pytest.raises(ValueError):
        blocks.at_corner(DECK.replace(".temp 27\n", ""), "tt")
