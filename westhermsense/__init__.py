"""westhermsense: measurement, trim and worst-case picking for the sensor's benches.

Modules: ``measure`` (ngspice raw files, edge counts, frequency), ``trim``
(two-point F = m*T + b), ``worst`` (order-free worst case), ``transfer``
(resolution and trimmed error of a seven-temperature transfer) and
``timing`` (the RTL timing constants as an ngspice include).
"""
