* abtrack_hd__inv_1 leakage at one corner and input state

* tests/crosscheck.test fills in the fields between @ signs and runs this in its scratch folder.
* Load the corner's section of the kit's combined library, which sets the same FET
* parameters as the characteriser's include list. Its resistor and capacitor sets may
* differ, but the extracted cell holds FETs and plain capacitors only.
.lib @LIBRARY@ @PROCESS@
.include @NETLIST@
.temp @TEMP@

* Set the least gmin here, before the first operating point
.option gmin=1e-15

xdut a vgnd vnb vpb vpwr y abtrack_hd__inv_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
va a 0 @INPUT@

.op

.control
run
let leakage_power = -(v(a) * i(va) + v(vgnd) * i(vvgnd) + v(vnb) * i(vvnb) + v(vpb) * i(vvpb) + v(vpwr) * i(vvpwr))
print leakage_power v(y)
quit
.endc
.end
