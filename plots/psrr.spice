* Kildo plot: supply rejection against frequency
.include ../blocks/kildo_ldo.spice
.include ../benches/pins.spice
.param vdd=1.8

vvin vin 0 dc {vdd} ac 1
xpins vin 0 vref ibias kildo_pins
xdut vin 0 vout vref ibias vin kildo_ldo
iload vout 0 10m
cload vout 0 100p

.control
save v(vout) v(vin)
set wr_singlescale
set wr_vecnames
foreach load 100u 10m
  alter @iload[dc] = $load
  ac dec 20 10 100meg
  let psrr_db = -db(v(vout) / v(vin))
  meas ac psrr_10k find psrr_db at=10e3
  echo "psrr_db_$load = $&psrr_10k"

  * frequency in Hz, PSRR in dB (positive is rejection)
  wrdata psrr_{$load}.dat psrr_db
  unlet psrr_10k
end
.endc
.end
