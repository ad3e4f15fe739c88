# Duplicate device names in the first netlist

The first run of benches/charge_pump_dc.sp stopped with "device already exists". The NOR gate named enint and the inverter named enintb produced the same MOSFET name (XMNenintb). The gate transistors are now numbered (XMNenint1, XMNenint2), which cannot collide with an inverter name.
