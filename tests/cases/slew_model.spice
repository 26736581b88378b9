* slew-limited buffer model for the slew bench
*------------------------------------------------------------------------------
* slew_model.spice  behavioural ota_fc with unequal rising and falling current
*------------------------------------------------------------------------------
* A test input, never a signed-off block. The output current is 10 mS times
* the input difference, clipped at 20 uA out of OUT's load for a rising edge
* and 60 uA for a falling one, so a 2 pF load slews at 10 V/us up and 30 V/us
* down. Rout gives the loop a DC gain of 1e7.

.subckt ota_fc VDD VSS INP INN OUT
Bdrive VSS OUT I = min(max(10m*(v(INP) - v(INN)), -60u), 20u)
Rout   OUT VSS 1g
Rvdd   VDD VSS 1meg
.ends ota_fc
