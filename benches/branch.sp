branch: anamix input-stage branch currents and resistances at a fixed trim code
* ============================================================================
* branch.sp: operating point of the micromixer input stage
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
op
let i5 = @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id]
let i7 = @m.xdut.xcore.xin.xm7.msky130_fd_pr__nfet_01v8[id]
let r1 = (v(xdut.xcore.xin.s5) - v(rf))/i5
let r2 = (v(rf) - v(xdut.xcore.xin.g6))/@m.xdut.xcore.xin.xm6.msky130_fd_pr__nfet_01v8[id]
let rb5_ohm = r1 + 1/@m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[gm]
let rb6_ohm = r2 + 1/@m.xdut.xcore.xin.xm6.msky130_fd_pr__nfet_01v8[gm]
let i7_over_i5 = i7/i5
let i0_ma = 1000*i5
let rin_ohm = 1/(1/rb5_ohm + 1/rb6_ohm)
echo "i0_ma = $&i0_ma"
echo "i7_over_i5 = $&i7_over_i5"
echo "rb5_ohm = $&rb5_ohm"
echo "rb6_ohm = $&rb6_ohm"
echo "rin_dc_ohm = $&rin_ohm"
let vb_v = v(xdut.vb)
let vc_v = v(xdut.vc)
let replica_ua = 1e6*@m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8[id]
let margin_m5_mv = 1000*(@m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[vdsat])
echo "vb_v = $&vb_v"
echo "vc_v = $&vc_v"
echo "replica_ua = $&replica_ua"
echo "margin_m5_dc_mv = $&margin_m5_mv"
let dac_ua = 1e6*@m.xdut.xbias.xmdc.msky130_fd_pr__nfet_01v8[id]
let reference_ua = 1e6*@m.xdut.xbias.xmt.msky130_fd_pr__nfet_01v8[id]
let vb_regulation_error_pct = 100*(@m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8[id]/(6e-6*dac_ua) - 1)
echo "dac_ua = $&dac_ua"
echo "reference_ua = $&reference_ua"
echo "vb_regulation_dc_pct = $&vb_regulation_error_pct"

* supply dependence of I0 at 27 C, whatever the corner's own supply and
* temperature
* The quad must switch for this, because the replica copies the on device of a
* running quad, so I0 is the mean over the capture of the mix bench.
alterparam vdd = 1.62
reset
option temp = 27
save @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id]
tran 1p 32n 0 4p
meas tran i0_low avg @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
set i0_low = $&i0_low
alterparam vdd = 1.98
reset
option temp = 27
save @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id]
tran 1p 32n 0 4p
meas tran i0_high avg @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id] from=10n to=30n
let i0_supply_pct = 100*(i0_high/$i0_low - 1)
echo "i0_supply_pct = $&i0_supply_pct"
.endc
.end
