* ============================================================================
* lo_drive.spice: balanced LO trapezoids through 50 ohm and coupling
* ============================================================================
* The trapezoids start at their mean, so the coupling capacitors charge to no
* offset. 330 fF against the 5.8 kohm input bias keeps the time constant under
* 2 ns at every corner.
VLOP lop_src 0 pwl(0 0 25p 0.15 183.333p 0.15 233.333p -0.15 391.667p -0.15 416.667p 0) r=0
VLON lon_src 0 pwl(0 0 25p -0.15 183.333p -0.15 233.333p 0.15 391.667p 0.15 416.667p 0) r=0
RLOP lop_src lop_ac 50
RLON lon_src lon_ac 50
CLOP lop_ac lo_p 330f
CLON lon_ac lo_n 330f
