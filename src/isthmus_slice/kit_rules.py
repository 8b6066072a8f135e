"""sky130 rule values for our own layout checks and the bit straps, named as in the kit's periphery rules."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    about: str
    value: float | None = None
    unit: str = "um"


# The cells are drawn with the template spec's values, which may be larger, and never with these, so
# that a wrong template value can't move the limit it is checked against. The bit straps take the
# kit's met2 space from here to find the tracks that a cell's met2 blocks.
LICON_SIZE = Rule("licon.1", "licon size", 0.17)
LICON_LANDING = Rule("licon.4", "licon landing")
PSDM_SPACE = Rule("licon.9", "poly licon space to psdm", 0.11)
NPC_ENCLOSURE = Rule("licon.15", "npc enclosure of poly licon", 0.1)
NPC_AROUND = Rule("licon.18", "npc around poly licon")
NPC_GATE_SPACE = Rule("npc.4", "npc space to gate", 0.09)
DIFF_ENCLOSURE = Rule("n/psd.5a", "implant enclosure of diff", 0.125)
TAP_ENCLOSURE = Rule("n/psd.5b", "implant enclosure of tap", 0.125)
OPPOSITE_SPACE = Rule("n/psd.7", "implant space to opposite diff or tap", 0.13)
UNDER_IMPLANT = Rule("n/psd.9", "diff or tap under its implant")
NSDM_AREA = Rule("n/psd.10a", "nsdm area", 0.265, "um2")
PSDM_AREA = Rule("n/psd.10b", "psdm area", 0.255, "um2")
PIN_IN_DRAWING = Rule("x.5", "pin shape inside its drawing")
MET2_SPACE = Rule("met2.2", "met2 space", 0.14)
