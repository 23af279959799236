* slofast-ldo, main loop closed
* hand-written

.subckt ldo vin vout gnd vref ibias range
xloop vin vout gnd vref ibias range fb fb ldo_loop
.ends ldo
