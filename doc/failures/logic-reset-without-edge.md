# Logic: outputs unknown after a reset with no falling edge

In the first link run the wrapper's setup state machine stayed unknown, so hold read x and no register was written. rst_n started at 0 at time zero, and the asynchronous reset in an always_ff block only acts on a negedge of rst_n or on a clock edge while rst_n is low. The wrapper runs on the falling edge of ref_clk, and no falling edge came before rst_n was released.

Every bench now drives rst_n high at time zero and pulls it low for more than one reference cycle, which gives a real negedge and a clock edge inside the reset. The transistor loop deck must drive rst_n the same way. The MASH testbench does the same.
