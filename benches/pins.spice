* Kildo pin sources
* VREF: 0.6 V behind 100 kOhm with 1 pF at the pin
* IBIAS: 200 nA from VIN into the pin, with 100 MOhm to VIN and 1 pF at the pin
.subckt kildo_pins VIN VSS VREF IBIAS
vref_ideal ref_source VSS 0.6
rref ref_source VREF 100k
cref VREF VSS 1p
ibias_ideal VIN IBIAS 200n
rbias IBIAS VIN 100meg
cbias IBIAS VSS 1p
.ends kildo_pins
