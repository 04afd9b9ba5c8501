* square.sp   10 MHz square wave for the raw reader tests
vclk clk 0 pulse(0 1.8 10n 0.5n 0.5n 39.5n 100n)
rload clk 0 1k
.control
set filetype=FILETYPE
tran 0.1n 2u
write RAWFILE v(clk)
.endc
.end
