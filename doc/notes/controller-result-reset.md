# Controller: a short RESET_N ahead of the decision published a cleared tally

The result is staged in three steps: the tally is captured at the edge that ends clock 256, a single flop decides at the falling edge in the reset clock whether the frame ran whole, and N loads at the end of the reset clock with that flop as its enable. In the first version the tally and the last decision (d_fall) were cleared by RESET_N like N.

The gate-level run of the logic bench (the note on the gate-level netlist) found the hole. A 1.5 ns RESET_N pulse that ended 0.5 ns ahead of the decision edge cleared the tally, d_fall and the decision flop at once. RESET_N reaches the state only through the release flops and their reset net, one flop delay later, so at the decision edge the state still read the reset clock of a whole frame and the decision flop took 1 again. N then loaded the cleared tally plus the last decision, and the bench saw N = 1 with READY instead of N = 0 or the frame's 147 (failures = 3, all in one case). The RTL run could not show it, because there every reset acts in the same instant.

The tally, its range and d_fall now have no reset. A pulse that slips past the decision now publishes the frame's own whole count, which is one of the two outcomes that RESET_N at that edge may give, and N otherwise stays cleared. The bench accepts either outcome for PD or RESET_N within 5 ns of the decision edge and checks that READY comes exactly when N was published. Both the RTL and the routed netlist now read failures = 0.
