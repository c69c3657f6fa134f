* oscillator bench clock loads

* The CLK pin capacitance of sky130_fd_sc_hd__dfxbp_1 at tt (1.78 fF in the
* kit's Liberty) in place of the flip-flops, in benches that read only the
* tank. The flip-flops moved no code frequency by more than 0.003% at tt and
* cost about a third of the run time.
cloadp clkp 0 1.8f
cloadn clkn 0 1.8f
cloaddiv div 0 1.8f
