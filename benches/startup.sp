startup: I0 after a supply ramp from 0 V against its settled value
* ============================================================================
* startup.sp: supply ramp start-up of the bias and the VB loop
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param code = 0

* RF port terminated by the source, LO pins at rest
RRF  rf_ac 0 50
CRF  rf_ac rf 10p
RLOP lo_p 0 1g
RLON lo_n 0 1g

.include benches/pins.spice

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
foreach trimcode 0 15
  alterparam code = $trimcode
  reset

  * settled value at full supply
  op
  let i0_settled = @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id]
  set i0_settled = $&i0_settled

  * VDD and IREF ramp from zero in 1 us, every node starts at 0 V
  let vfull = v(vdd)
  alter @vdd[pwl] = [ 0 0 1e-6 $&vfull ]
  alter @iref[pwl] = [ 0 0 1e-6 50e-6 ]
  save @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id] v(vdd)
  tran 5n 20u 0 20n uic
  meas tran i0_ramp avg @m.xdut.xcore.xin.xm5.msky130_fd_pr__nfet_01v8[id] from=19u to=20u
  meas tran vdd_half find v(vdd) at=0.5u
  let i0_error_pct = 100*(i0_ramp/$i0_settled - 1)
  echo "code = $trimcode"
  echo "i0_error_pct = $&i0_error_pct"
end
.endc
.end
