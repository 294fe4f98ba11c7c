* ============================================================================
* lo_drive.spice: balanced LO trapezoids through 50 ohm and coupling
* ============================================================================
* The trapezoids start at their mean, so the coupling capacitors charge to no
* offset. 330 fF against the 5 kohm input bias keeps the time constant under
* 2 ns at every corner.
* The coupling and the buffer's input capacitance take a third of the EMF, so
* the EMF of 222 mV a side is set for 600 mV peak to peak differential at
* the pins at tt.
.param lo_emf = 0.222
VLOP lop_src 0 pwl(0 0 25p {lo_emf} 183.333p {lo_emf} 233.333p {-lo_emf} 391.667p {-lo_emf} 416.667p 0) r=0
VLON lon_src 0 pwl(0 0 25p {-lo_emf} 183.333p {-lo_emf} 233.333p {lo_emf} 391.667p {lo_emf} 416.667p 0) r=0
RLOP lop_src lop_ac 50
RLON lon_src lon_ac 50
CLOP lop_ac lo_p 330f
CLON lon_ac lo_n 330f
