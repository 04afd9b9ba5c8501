MINROC oplog test: diode operating point under chosen options
v1      1     0     1
r1      1     2     1k
d1      2     0     dmod
.model dmod d is=1e-14
NETLIST
.control
OPTIONS
op
print v(2)
.endc
.end
