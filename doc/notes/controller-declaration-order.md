# Controller: BIAS_HOLD used the state before its declaration

BIAS_HOLD was added as a continuous assignment beside the other wake outputs, above the declaration of `state`. Verilator accepted it and the co-simulation ran, but yosys with read_slang stopped with "identifier 'state' used before its declaration", as SystemVerilog requires. The assignment now stands after the declarations of the sequence. Its logic is unchanged, and the convert runs at tt (100 nA and 10 uA) gave the same figures afterwards.
