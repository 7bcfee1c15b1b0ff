"""SKY130 layers and design rules."""

# Every rule value used by the drawing code lives here, named after its rule
# in the kit's KLayout deck (sky130A_mr.drc) or, where Magic's deck is
# stricter, after the rule that Magic reports.

GRID = 0.005

# GDS layer numbers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20), "met5.pin": (72, 16), "met5.label": (72, 5),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

# met1 and via
M1_1 = 0.14     # m1.1 width
M1_2 = 0.14     # m1.2 spacing
M1_6 = 0.083    # m1.6 area
VIA_1A = 0.15   # via.1a size
VIA_2 = 0.17    # via.2 spacing
VIA_5A = 0.085  # via.5a met1 enclosure, two adjacent edges
M2_5 = 0.085    # m2.5 met2 enclosure of via, two adjacent edges

# met2 and via2
M2_1 = 0.14     # m2.1 width
M2_2 = 0.14     # m2.2 spacing
M2_6 = 0.0676   # m2.6 area
VIA2_1A = 0.2   # via2.1a size
VIA2_2 = 0.2    # via2.2 spacing
VIA2_4 = 0.04   # via2.4 met2 enclosure
VIA2_5 = 0.085  # via2.5 met3 enclosure, two adjacent edges

# met3 and via3
M3_1 = 0.3      # m3.1 width
M3_2 = 0.3      # m3.2 spacing
M3_3CD = 0.4    # m3.3cd spacing of met3 wider than 3 um
M3_4 = 0.065    # m3.4 met3 enclosure of via2
M3_6 = 0.24     # m3.6 area
VIA3_1 = 0.2    # via3.1 size
VIA3_2 = 0.2    # via3.2 spacing
VIA3_4 = 0.06   # via3.4 met3 enclosure
VIA3_5 = 0.09   # via3.5 met3 enclosure, two adjacent edges

# met4
M4_1 = 0.3      # m4.1 width
M4_2 = 0.3      # m4.2 spacing
M4_3 = 0.065    # m4.3 met4 enclosure of via3
M4_5AB = 0.4    # m4.5ab spacing of met4 wider than 3 um
HUGE_METAL = 3.0

# MiM capacitor (capm)
CAPM_1 = 1.0    # capm.1 width
CAPM_2A = 0.84  # capm.2a spacing
CAPM_2B = 1.2   # capm.2b spacing between bottom plates
CAPM_3 = 0.14   # capm.3 met3 enclosure of capm
CAPM_4 = 0.14   # capm.4 capm enclosure of via3
CAPM_5 = 0.14   # capm.5 capm spacing to via3 outside it
CAPM_8 = 0.1    # capm.8 (Magic) capm spacing to via2
CAPM_11 = 1.34  # capm.11 (Magic) capm spacing to unrelated met3

# nwell
NWELL_1 = 0.84   # nwell.1 width
NWELL_2A = 1.27  # nwell.2a spacing

# diff and tap
DIFFTAP_1 = 0.15   # difftap.1 width
DIFFTAP_3 = 0.27   # difftap.3 spacing
DIFFTAP_8 = 0.18   # diff/tap.8 nwell enclosure of pdiff
DIFFTAP_9 = 0.34   # diff/tap.9 ndiff spacing to nwell
DIFFTAP_10 = 0.18  # diff/tap.10 nwell enclosure of ntap
DIFFTAP_11 = 0.13  # diff/tap.11 ptap spacing to nwell
NSD_5A = 0.125     # nsd.5a and psd.5a implant enclosure of diff and tap
NSDM_2 = 0.38      # nsdm.2 and psdm.2 implant width

# poly
POLY_1A = 0.15   # poly.1a width
POLY_2 = 0.21    # poly.2 spacing
POLY_4 = 0.075   # poly.4 poly spacing to diff
POLY_7 = 0.25    # poly.7 diff extension beyond the gate
POLY_8 = 0.13    # poly.8 poly extension beyond the gate

# licon
LICON_1 = 0.17    # licon.1 size
LICON_2 = 0.17    # licon.2 spacing
LICON_4 = 0.09    # licon.4 licon on diff spacing to npc
LICON_5A = 0.04   # licon.5a diff enclosure
LICON_5C = 0.06   # licon.5c diff enclosure in one direction
LICON_7 = 0.12    # licon.7 tap enclosure in one direction
LICON_8 = 0.05    # licon.8 poly enclosure
LICON_8A = 0.08   # licon.8a poly enclosure in one direction
LICON_11 = 0.055  # licon.11 diff licon spacing to gate
LICON_14 = 0.19   # licon.14 poly licon spacing to diff
NPC_1 = 0.27      # npc.1 width
NPC_LICON = 0.1   # npc enclosure of a poly licon, as Magic grows it

# li
LI_1 = 0.17     # li.1 width
LI_3 = 0.17     # li.3 spacing
LI_5 = 0.08     # li.5 enclosure of licon in one direction
LI_6 = 0.0561   # li.6 area

# mcon
CT_1 = 0.17   # ct.1 size
CT_2 = 0.19   # ct.2 spacing
M1_4 = 0.03   # m1.4 met1 enclosure of mcon
M1_5 = 0.06   # m1.5 met1 enclosure of mcon in one direction
VIA_4A = 0.055  # via.4a met1 enclosure of via
M2_4 = 0.055    # m2.4 met2 enclosure of via
