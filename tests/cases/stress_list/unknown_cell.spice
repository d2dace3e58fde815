* Stress list case: an instance of a cell that no block file defines
.subckt kildo_ldo VIN VSS VOUT VREF IBIAS EN
xcore VIN VSS EN missing_core
.ends kildo_ldo
