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
* I0 is read from the drop across the loads. With the LO at rest both quad
* devices of each pair conduct, so each IF node carries I0 and the ratio of two
* drops is the ratio of two I0 values, whatever the corner of R_L. The core's
* own devices are not probed, because the extraction renumbers them.
set failed = 0
foreach trimcode 0 15
  alterparam code = $trimcode
  reset

  * settled value at full supply
  op
  let drop_settled = v(vdd) - (v(xdut.ifp_i) + v(xdut.ifn_i))/2
  set drop_settled = $&drop_settled

  * VDD and IREF ramp from zero in 1 us, every node starts at 0 V
  let vfull = v(vdd)
  set vfull = $&vfull
  alter @vdd[pwl] = [ 0 0 1e-6 $vfull ]
  alter @iref[pwl] = [ 0 0 1e-6 50e-6 ]
  save v(xdut.ifp_i) v(xdut.ifn_i) v(vdd)
  tran 5n 20u 0 20n uic
  let ifcm = (v(xdut.ifp_i) + v(xdut.ifn_i))/2

  * A failed meas keeps the value of the code before, so each result starts
  * from a sentinel and is checked before it is printed.
  let cm_ramp = -1
  let vdd_end = -1
  meas tran cm_ramp avg ifcm from=19u to=20u
  meas tran vdd_end avg v(vdd) from=19u to=20u
  echo "code = $trimcode"
  if cm_ramp < 0 | vdd_end < 0
    echo "Error: the ramp at code $trimcode gave no settled IF level"
    set failed = 1
  else
    let i0_error_pct = 100*((vdd_end - cm_ramp)/$drop_settled - 1)
    echo "i0_error_pct = $&i0_error_pct"
  end
end

if $failed = 1
  quit 1
end
.endc
.end
