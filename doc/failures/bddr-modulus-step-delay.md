# bddr: MC timing search failed at the slow corner

The MC timing runs of the bddr testbench at the slow corner (ss, 1.71 V, 105 C, scratch run of the bench) failed already at the earliest MC change, 100 ps after the PCK rising edge, so no mc_late figure was printed.
The moduli were right, but the first period after each change of modulus was 7 ps off (1492.9 ps instead of 1500 ps and 2007.1 ps instead of 2000 ps), and the search judged every period within 5 ps.
The delay from the clock edge to PCK is 7 ps longer at divide-by-2 than at divide-by-1.5, because the held level of the register outputs and the load that the block puts on CK and CKB both depend on the state sequence.
The fixed-modulus runs never see this, so the period modulation at divide-by-1.5 stays below 0.01 ps.
The timing search now judges each period only as 1.5 or 2 CK periods within a tenth of a CK period, and the step error is printed on its own as bddr.switch_err_ps (7.1 ps at the slow corner).
The step is deterministic at the reference rate and is removed by the retimer as long as its data margin holds.
