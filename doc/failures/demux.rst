Demultiplexer design failures
=============================

Output skew between rising and falling bits
-------------------------------------------

With equal pull-up and pull-down fins in the four output latches, a rising
output crossed mid-supply 27 ps after the buffered clk2 edge and a falling one
34 ps after it, so outputs that change in the same word were 7.4 ps apart at
typical and 10.4 ps apart at the slow corner. The pull-down of each output
inverter now has one fin more than its pull-up, which brings the skew to 3.1 ps
at typical, 4.5 ps at slow and 2.3 ps at fast.
