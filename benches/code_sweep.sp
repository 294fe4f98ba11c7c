code_sweep: anamix conversion gain at every trim code
* ============================================================================
* code_sweep.sp: sixteen transients, one for each trim code
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param code   = 5
.param frf    = 2.45e9
.param prf    = -30
.param vemf   = {sqrt(8*50*1e-3*pow(10, prf/10))}

* RF source, 50 ohm, DC block
VRF  rf_src 0 sin(0 {vemf} {frf})
RRF  rf_src rf_ac 50
CRF  rf_ac rf 10p

.include benches/pins.spice
.include benches/lo_drive.spice

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
save v(if_p) v(if_n) v(rf)
foreach trimcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trimcode
  reset
  tran 1p 30n 0 4p
  wrdata code_$trimcode v(if_p) v(if_n) v(rf)
end
.endc
.end
