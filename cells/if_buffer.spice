* ============================================================================
* if_buffer.spice: IF source followers driving the output pins
* ============================================================================

.subckt if_buffer IFP_I IFN_I IF_P IF_N NB_IF VDD VSS

* ----------------------------------------------------------------------------
* followers
* ----------------------------------------------------------------------------

* Length 0.25 rather than 0.15 because gds of the follower limits the gain
* more than gm does once the body is tied to the source.
XM1 VDD IFP_I IF_P IF_P sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ gm about 7 mS at 0.5 mA
CD1 IF_P VDD 36f                          $ p-well junction estimate
XM2 VDD IFN_I IF_N IF_N sky130_fd_pr__nfet_01v8 w=96 l=0.25 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ gm about 7 mS at 0.5 mA
CD2 IF_N VDD 36f                          $ p-well junction estimate

* ----------------------------------------------------------------------------
* sinks
* ----------------------------------------------------------------------------

* Length 1, because at 0.5 the sink current rose 5.6 % from 1.62 to 1.98 V
* (4.4 % now) and A_if with it.
XM3 IF_P NB_IF VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=20 ad=23.2 as=27.84 pd=165.8 ps=198.96   $ 10 units, 0.5 mA
XM4 IF_N NB_IF VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=20 ad=23.2 as=27.84 pd=165.8 ps=198.96   $ 10 units, 0.5 mA

.ends if_buffer
