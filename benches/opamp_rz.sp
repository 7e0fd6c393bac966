opamp_rz: the nulling resistor Rz of the op-amp, against one schematic Rz
* Design review B5: every res_high_po piece carries its own head resistance,
* which LVS does not see (netgen adds series pieces' lengths), so Rz drawn in
* pieces would pass LVS and still slow the settling. This deck forces 10 uA
* through Rz between the op-amp's inner nets nz and n1 (both labelled in the
* layout's top cell) and reads its resistance, beside a reference: the
* schematic's Rz (res_high_po W 1.41 L 3, one device) at the bench's top
* level, under the same corner (res and temperature).
* Every pin of the op-amp is held at 0 V (supplies off): n1 is held at 0 V by
* a source, so no junction on n1 or nz conducts; Cc is open at DC; 10 uA
* gives about 12 mV across Rz.
* Prints rz_ohm (the op-amp's, between nz and n1), rzref_ohm (the reference)
* and rz_err_pct = 100 (rz/rzref - 1), which the project's row holds.
xdut 0 0 0 0 0 0 0 0 opamp
vn1 xdut.n1 0 0
irz 0 xdut.nz dc 10u
xref ra 0 0 sky130_fd_pr__res_high_po W=1.41 L=3 mult=1 m=1
iref 0 ra dc 10u
.control
set num_threads=1
op
let rz_ohm = v(xdut.nz) / 10u
let rzref_ohm = v(ra) / 10u
let rz_err_pct = 100 * (rz_ohm / rzref_ohm - 1)
print rz_ohm
print rzref_ohm
print rz_err_pct
.endc
.end
