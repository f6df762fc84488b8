broken deck: an instance of a subcircuit that no file defines
.include header.spice
.include cells.spice
vdd vdd 0 1.8
xmissing vdd 0 vetsample_absent
.control
tran 1n 10n
wrdata waves.txt v(vdd)
.endc
.end
