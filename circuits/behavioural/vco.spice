* ================================================================
* vco.spice  behavioural oscillator and divider, bench only
* ================================================================

* phase integrator in cycles, CK and CKB at VDD swing, FB at the divided phase
.subckt bvco VCTRL CK CKB FB VDD VSS f0=975e6 kvco=1.2e9 v0=1.053 n=19.5 phase0=0
Bph VSS PHASE i='(time > 0)*(f0 + kvco*(v(VCTRL) - v0))'
Cph PHASE VSS 1
Rph PHASE VSS 1e15
Bck  CK  VSS v='v(VDD)*(0.5 + 0.5*tanh(8*sin(6.2831853*(v(PHASE)+phase0))))'
Bckb CKB VSS v='v(VDD)*(0.5 - 0.5*tanh(8*sin(6.2831853*(v(PHASE)+phase0))))'
Bfb  FB  VSS v='v(VDD)*(0.5 + 0.5*tanh(40*sin(6.2831853*(v(PHASE)+phase0)/n)))'
.ends bvco
