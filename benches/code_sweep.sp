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
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

XDUT rf lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 anamix
VDD  vdd 0 {vdd}

* RF source, 50 ohm, DC block
VRF  rf_src 0 sin(0 {vemf} {frf})
RRF  rf_src rf_ac 50
CRF  rf_ac rf 10p

* LO trapezoids start at their mean, so the coupling capacitors charge to no offset
VLOP lop_src 0 pwl(0 0 25p 0.15 183.333p 0.15 233.333p -0.15 391.667p -0.15 416.667p 0) r=0
VLON lon_src 0 pwl(0 0 25p -0.15 183.333p -0.15 233.333p 0.15 391.667p 0.15 416.667p 0) r=0
RLOP lop_src lop_ac 50
RLON lon_src lon_ac 50
CLOP lop_ac lo_p 0.4p
CLON lon_ac lo_n 0.4p

* bias and trim pins
IREF vdd iref 50u
VT0  trim0_src 0 {vdd*bit0}
VT1  trim1_src 0 {vdd*bit1}
VT2  trim2_src 0 {vdd*bit2}
VT3  trim3_src 0 {vdd*bit3}
RT0  trim0_src trim0 1k
RT1  trim1_src trim1 1k
RT2  trim2_src trim2 1k
RT3  trim3_src trim3 1k

* next stage
CLP  if_p 0 1p
RLP  if_p 0 10k
CLN  if_n 0 1p
RLN  if_n 0 10k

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
