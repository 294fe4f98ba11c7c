mix: anamix conversion gain, supply current and LO isolation at a fixed trim code
* ============================================================================
* mix.sp: whole-circuit transient, RF 2.45 GHz, LO 2.40 GHz, IF 50 MHz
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
save v(if_p) v(if_n) v(rf) v(lo_p) v(lo_n) i(vdd)
+ @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xin.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xin.xm8.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xin.xm8.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmdc.msky130_fd_pr__nfet_01v8[id]
tran 1p 50n 0 4p

* capture and settling check: two IF periods after 10 ns
wrdata mix_tran.dat v(if_p) v(if_n) v(rf) v(lo_p) v(lo_n)
meas tran i5 avg @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
meas tran i7 avg @m.xdut.xcore.xin.xm7.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
let branch_error_pct = 100*(i7 - i5)/i5
let i0_ma = 1000*i5
echo "branch_error_pct = $&branch_error_pct"
echo "i0_ma = $&i0_ma"

* headroom, Vds - Vdsat after settling
let m5 = @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m8 = @m.xdut.xcore.xin.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xin.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let mq1 = @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let mq4 = @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_m5 min m5 from=10n to=50n
meas tran margin_m8 min m8 from=10n to=50n
meas tran mq1_min min mq1 from=10n to=50n
meas tran mq4_min min mq4 from=10n to=50n
let margin_quad = mq1_min
if mq4_min < mq1_min
  let margin_quad = mq4_min
end
let margin_m5_mv = 1000*margin_m5
let margin_m8_mv = 1000*margin_m8
let margin_quad_mv = 1000*margin_quad
echo "margin_m5_mv = $&margin_m5_mv"
echo "margin_m8_mv = $&margin_m8_mv"
echo "margin_quad_mv = $&margin_quad_mv"

* VB regulation, replica current against six times the DAC current
meas tran i_replica avg @m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8[id] from=10n to=50n
meas tran i_dac avg @m.xdut.xbias.xmdc.msky130_fd_pr__nfet_01v8[id] from=10n to=50n
let vb_regulation_error_pct = 100*(i_replica/(6*i_dac) - 1)
echo "vb_regulation_error_pct = $&vb_regulation_error_pct"

* supply current at the highest code
alterparam code = 15
reset
save i(vdd)
tran 1p 12n 0 4p
meas tran idd avg i(vdd) from=4n to=12n
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"
.endc
.end
