* extracted core, flat
.subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS
.ends
.subckt trim_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VB VC NB_LO NB_IF VDD VSS
.ends
