* ============================================================================
* lo_hold.spice: LO held in one state for small-signal decks
* ============================================================================
* The including deck sets ".param state" to 1 or -1.

* LO pins at their self-bias level, two thirds of VDD from matched dividers
VLOP lop_src 0 {vdd*2/3 + 0.15*state}
VLON lon_src 0 {vdd*2/3 - 0.15*state}
RLOP lop_src lo_p 50
RLON lon_src lo_n 50

* The quad gates are AC-coupled inside lo_buffer, so a DC level on the LO pins
* cannot reach them. The quad is held here at the levels that the transient
* reaches at its extremes, VDD plus and minus 0.2 V.
VGP  gate_p 0 {vdd + 0.2*state}
VGN  gate_n 0 {vdd - 0.2*state}
RGP  gate_p xdut.lop_i 50
RGN  gate_n xdut.lon_i 50
