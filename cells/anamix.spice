* ============================================================================
* anamix.spice: top level of the down-conversion mixer macro
* ============================================================================
.subckt anamix RF LO_P LO_N IF_P IF_N IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
XCORE RF VB VC LOP_I LON_I IFP_I IFN_I VDD VSS mixer_core
XLO   LO_P LO_N LOP_I LON_I NB_LO VDD VSS lo_buffer
XIF   IFP_I IFN_I IF_P IF_N NB_IF VDD VSS if_buffer
XBIAS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB VC NB_LO NB_IF VDD VSS trim_bias

* ----------------------------------------------------------------------------
* wire loads between blocks (estimates until the macro is drawn)
* ----------------------------------------------------------------------------
CWRF    RF     VSS  40f
CWLOP   LOP_I  VSS  30f
CWLON   LON_I  VSS  30f
CWIFP   IFP_I  VSS  25f
CWIFN   IFN_I  VSS  25f
CWVB    VB     VSS  20f
CWVC    VC     VSS  20f
CWNBLO  NB_LO  VSS  15f
CWNBIF  NB_IF  VSS  15f
CWOP    IF_P   VSS  30f
CWON    IF_N   VSS  30f
.ends anamix
