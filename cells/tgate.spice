* ----------------------------------------------------------------------------
* tgate.spice    Plain CMOS transmission gate
* ----------------------------------------------------------------------------

.subckt tgate a b on on_b vdda vssa w=1

* PMOS at twice the NMOS width to offset its lower mobility
xnmos  a  on    b  vssa  sky130_fd_pr__nfet_01v8 w={w}   l=0.15
+      ad={0.29*w}  as={0.29*w}  pd={2*(w+0.29)}    ps={2*(w+0.29)}
xpmos  a  on_b  b  vdda  sky130_fd_pr__pfet_01v8 w={2*w} l=0.15
+      ad={0.58*w}  as={0.58*w}  pd={2*(2*w+0.29)}  ps={2*(2*w+0.29)}

.ends tgate
