if_bandwidth: anamix IF response, twenty RF tones on a 50 MHz grid
* ============================================================================
* if_bandwidth.sp: IF from 50 MHz to 1 GHz in one transient
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param code   = 5
.param prf    = -40
.param vemf   = {sqrt(8*50*1e-3*pow(10, prf/10))}

* RF tones at 2.4 GHz + k 50 MHz in series behind 50 ohm, Schroeder phases
* (180 k^2/20 degrees) to keep the crest low
VRF1  rf_src rf_t1  sin(0 {vemf} 2.45e+09 0 0 9.0)
VRF2  rf_t1  rf_t2  sin(0 {vemf} 2.5e+09 0 0 36.0)
VRF3  rf_t2  rf_t3  sin(0 {vemf} 2.55e+09 0 0 81.0)
VRF4  rf_t3  rf_t4  sin(0 {vemf} 2.6e+09 0 0 144.0)
VRF5  rf_t4  rf_t5  sin(0 {vemf} 2.65e+09 0 0 225.0)
VRF6  rf_t5  rf_t6  sin(0 {vemf} 2.7e+09 0 0 324.0)
VRF7  rf_t6  rf_t7  sin(0 {vemf} 2.75e+09 0 0 81.0)
VRF8  rf_t7  rf_t8  sin(0 {vemf} 2.8e+09 0 0 216.0)
VRF9  rf_t8  rf_t9  sin(0 {vemf} 2.85e+09 0 0 9.0)
VRF10 rf_t9  rf_t10 sin(0 {vemf} 2.9e+09 0 0 180.0)
VRF11 rf_t10 rf_t11 sin(0 {vemf} 2.95e+09 0 0 9.0)
VRF12 rf_t11 rf_t12 sin(0 {vemf} 3e+09 0 0 216.0)
VRF13 rf_t12 rf_t13 sin(0 {vemf} 3.05e+09 0 0 81.0)
VRF14 rf_t13 rf_t14 sin(0 {vemf} 3.1e+09 0 0 324.0)
VRF15 rf_t14 rf_t15 sin(0 {vemf} 3.15e+09 0 0 225.0)
VRF16 rf_t15 rf_t16 sin(0 {vemf} 3.2e+09 0 0 144.0)
VRF17 rf_t16 rf_t17 sin(0 {vemf} 3.25e+09 0 0 81.0)
VRF18 rf_t17 rf_t18 sin(0 {vemf} 3.3e+09 0 0 36.0)
VRF19 rf_t18 rf_t19 sin(0 {vemf} 3.35e+09 0 0 9.0)
VRF20 rf_t19 0      sin(0 {vemf} 3.4e+09 0 0 0.0)
RRF  rf_src rf_ac 50
CRF  rf_ac rf 10p

.include benches/pins.spice
.include benches/lo_drive.spice

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
tran 1p 30n 0 4p
wrdata if_bandwidth_tran.dat v(if_p) v(if_n) v(rf)
.endc
.end
