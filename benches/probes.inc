* Probes on the IP instance Xdut for the transient benches: HBT collector-emitter
* voltages (Q3's emitter is VSS), the start-up's KICK and its RUN latch
Bvce_max vce_max 0 v = max(max(v(xdut.xip.c1) - v(xdut.xip.xcore.e), v(xdut.xip.c2) - v(xdut.xip.xcore.e2)), v(xdut.xip.xcascode.q3c))
Bvce_min vce_min 0 v = min(min(v(xdut.xip.c1) - v(xdut.xip.xcore.e), v(xdut.xip.c2) - v(xdut.xip.xcore.e2)), v(xdut.xip.xcascode.q3c))
Bkick kick 0 v = v(xdut.xip.xstartup.kick)
Bmg mg_over 0 v = v(xdut.mg) - v(vdda)
Brun run 0 v = v(xdut.xip.xstartup.run)
