* tutis core, the integrator and charge generator that are drawn together
.include tutis_integrator.spice
.include tutis_chargegen.spice

.subckt tutis_core vdda vssa vcm vdump vtp vtn sum out rst cp cn fp fn en ibias
xintegrator vdda vssa vcm sum out rst en ibias tutis_integrator
xchargegen vdda vssa vtp vtn vdump sum cp cn fp fn tutis_chargegen
.ends tutis_core
