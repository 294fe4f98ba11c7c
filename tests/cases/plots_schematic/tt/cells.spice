* schematic core
.subckt rf_input RF VB VC TAILA TAILB VDD VSS
.ends
.subckt mixer_core RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS
.ends
