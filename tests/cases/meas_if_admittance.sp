meas_if_admittance known differential input at 644 MHz
.param rdiff=1k cdiff=0.3p

* a parallel load, and a series rc on each side whose parallel equivalent is known
rload ifp ifn {rdiff}
cload ifp ifn {cdiff}
rsp ifp sp 500
csp sp 0 5p
rsn ifn sn 500
csn sn 0 5p

vifc ifc 0 1.23
vifp ifp ifc dc 0 ac 0.5
vifn ifn ifc dc 0 ac 0.5 180

.include ../../benches/meas/if_admittance.inc
.end
