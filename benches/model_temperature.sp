TUTIS model parameters: one res_high_po_0p35 unit of 200 um at the header's temperature

* 0.1 V across the unit, its body at ground as the path strings have it
vr a 0 0.1
xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=200

.control
set num_threads=1
op
let unit = -0.1 / i(vr)
echo "res_unit_ohm = $&unit"
.endc
.end
