* ============================================================================
* mixer_core.spice: input stage, quad and loads of the mixer
* ============================================================================
.subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS
XIN   RF VB VC TAILA TAILB VDD VSS rf_input
XQUAD TAILA TAILB LOP_I LON_I IFP_I IFN_I VDD VSS switching_quad
.ends mixer_core
