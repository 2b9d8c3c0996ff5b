* integrator_load: what the readout hangs on the integrator outputs

* The ripple loop is the opened copy of open_loops.inc with every opening closed again, so
* that its summing nodes are ports for the servo. CH3 is held straight and the comparator's
* clock low. The modulator's feedback, absent here, keeps the ripple OTA in range, so a
* differential servo with a 1e6 s time constant holds its output instead. It takes no part
* at 1 Hz and above.
.subckt integrator_load vdda vssa outp outn fast fastb ripp ripn ib hi lo
xrip vdda vssa outp outn hi lo fast fastb lo hi ripp ripn ib sp sn cmfb cmfb sp sn sref ripple_loop_open
xcmp vdda vssa outp outn lo comp compb comparator

* wire loads of the top level
cw_outp outp vssa 40f
cw_outn outn vssa 40f
cw_ripp ripp vssa 20f
cw_ripn ripn vssa 20f
cw_comp comp vssa 10f

* ripple OTA servo
esense sense vssa ripp ripn 1
rservo sense servo 1meg
cservo servo vssa 1
esp drivep sref servo vssa -0.5
esn driven sref servo vssa 0.5
rsp drivep sp 100meg
rsn driven sn 100meg
.ends
