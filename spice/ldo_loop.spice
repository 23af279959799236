* slofast-ldo with the main loop open at fb
* hand-written; the leaves are drawn, the wire loads between them below are estimates until a top cell joins them

.subckt ldo_loop vin vout gnd vref ibias range fb_divider fb_amp

* rails from the pins to the pass device
r_vin_rail vin vin_core 0.15
r_vout_rail vout_pass vout 0.15

xbias vin_core gnd ibias range ibn vout ldo_bias
xamp vin_core gnd fb_amp vref pg ibn ldo_ea
xpass vin_core pg vout_pass gnd ldo_pass
xmiller pg vout_pass gnd ldo_miller

* sensed at the pin, away from the pass current
xdivider vout fb_divider gnd ldo_divider

* wire loads between the blocks, estimated: no layout joins the leaves yet
c_wire_pg pg gnd 40f
c_wire_ibn ibn gnd 15f
c_wire_vref vref gnd 15f
c_wire_fb fb_amp gnd 15f
c_wire_vout vout_pass gnd 60f

.ends ldo_loop
