* top cell whose subcircuit is cut short
.include shelt_core.spice
.subckt shelt VDD VSS SENSE OUT PD CLK READY
XCORE VDD VSS X X X OUT IB_CORE BIAS_EN PARK_N PRE PRE_N V1 V2 B2 B2 B3 B3 shelt_core
