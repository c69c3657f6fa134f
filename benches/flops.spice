* oscillator bench divider flip-flops

* the integrator's dividers on each clock and on div, on their own supply
xflopp clkp qbarp 0 0 vddflop vddflop qp qbarp sky130_fd_sc_hd__dfxbp_1
xflopn clkn qbarn 0 0 vddflop vddflop qn qbarn sky130_fd_sc_hd__dfxbp_1
xflopdiv div qbardiv 0 0 vddflop vddflop qdiv qbardiv sky130_fd_sc_hd__dfxbp_1
