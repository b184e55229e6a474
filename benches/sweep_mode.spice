Standard-mode reload for the linearity testbench
RLOAD LOAD 0 1
.end
