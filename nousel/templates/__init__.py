from nousel.templates.array import Array, place_array
from nousel.templates.contacts import poly_contact, via1, via2, via3, via4
from nousel.templates.mim import least_mim_side, mim, mim_capacitance
from nousel.templates.mos import contact_gate_space, geometry_of, least_spaces, nmos_row, pmos_row
from nousel.templates.ring import STRIP, hole_around, isolated_well, isolation_reach, least_hole, ptap_ring
from nousel.templates.tap import ntap, ptap

__all__ = ["nmos_row", "pmos_row", "ntap", "ptap", "poly_contact", "via1", "via2", "via3", "via4", "mim",
           "mim_capacitance", "least_mim_side", "geometry_of",
           "contact_gate_space", "least_spaces", "ptap_ring", "isolated_well", "hole_around", "isolation_reach", "least_hole",
           "STRIP", "Array", "place_array"]
