* ============================================================================
* pins.spice: supply, bias, trim pins and IF load of the testbenches
* ============================================================================
* The including deck sets the trim code with ".param code".
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

XDUT rf lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 anamix
VDD  vdd 0 {vdd}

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
