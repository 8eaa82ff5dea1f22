* broken: an instance of a cell that no netlist holds
Vdd vdd 0 {vdd}
Xdut 0 out vdd 0 nosuchcell
.control
op
echo "ratio = 1"
.endc
.end
