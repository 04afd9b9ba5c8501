MINROC oplog test: a source whose current outgrows its resistor
b1      0     1     i=exp(20 * v(1))
r1      1     0     1
NETLIST
.control
op
print v(1)
.endc
.end
