# ready as a d_cosim output

The first self-checking bench brought ready out of Icarus into ngspice
through a dac_bridge, to watch it with the analog nodes. ngspice then
reported a time reversal in the Icarus shim twice per run (XSPICE time
behind the Verilog time by 0.2 ns), each at a rising edge of ready, because
the analog step that followed the digital output was rejected after Icarus
had moved on. Moving the checker's periodic samples to phase edges did not
change it.

ready now stays inside Icarus, where the checker reads it, and the only
output is en. The bench runs without a reversal, and its script fails any run
that reports one.
