* vco_fixture_bias reference and enable for block testbenches

Vdd vdd 0 {vdd}
Iref vdd iref 200u
RIref vdd iref 100k
CIref vdd iref 1p
Ven enin 0 {vdd}
REN enin en 1k
XBIAS iref en enq vblow vbhigh vdd 0 vco_bias
