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
let sum_ua = -1e6*@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
let vb_source_dc_mv = 1000*(abs(@m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sum_ua = $&sum_ua"
echo "vb_source_dc_mv = $&vb_source_dc_mv"
.endc
.end
