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
save v(if_p) v(if_n) v(rf) v(lo_p) v(lo_n) v(xdut.lop_i) v(xdut.lon_i) v(rf_src) v(rf_ac)
save @m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmdc.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xlo.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlo.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 50n 0 4p

* capture and settling check: two IF periods after 10 ns
wrdata mix_tran.dat v(if_p) v(if_n) v(rf) v(lo_p) v(lo_n) v(xdut.lop_i) v(xdut.lon_i) v(rf_src) v(rf_ac)

* VB regulation, replica current against 24 times the DAC current
meas tran i_replica avg @m.xdut.xbias.xm6r.msky130_fd_pr__nfet_01v8_lvt[id] from=10n to=50n
meas tran i_dac avg @m.xdut.xbias.xmdc.msky130_fd_pr__nfet_01v8[id] from=10n to=50n
* A device vector that does not exist averages to zero, so no figure then
if i_replica > 0 and i_dac > 0
  let vb_regulation_error_pct = 100*(i_replica/(24*i_dac) - 1)
  echo "vb_regulation_error_pct = $&vb_regulation_error_pct"
else
  echo "error: no replica or DAC current to compare"
end

* LO pair and tail out of triode, transient minimum
let vov_lo1 = @m.xdut.xlo.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vov_lo2 = @m.xdut.xlo.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vov_lo3 = @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_lo1 min vov_lo1 from=10n to=50n
meas tran margin_lo2 min vov_lo2 from=10n to=50n
meas tran margin_lo3 min vov_lo3 from=10n to=50n
let lo_margin_pair_mv = 1000*min(margin_lo1, margin_lo2)
let lo_margin_tail_mv = 1000*margin_lo3
echo "lo_margin_pair_mv = $&lo_margin_pair_mv"
echo "lo_margin_tail_mv = $&lo_margin_tail_mv"

* supply current at the highest code
* The mean holds eight whole LO periods from 8.33 ns, where the supply
* current has settled within 0.1 % of its running value after the LO start.
alterparam code = 15
reset
save i(vdd)
tran 1p 12n 0 4p
meas tran idd avg i(vdd) from=8.333333n to=11.666667n
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"
.endc
.end
