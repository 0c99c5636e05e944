* nomodels: the kit's models from a folder that does not exist
.lib /nonexistent/sky130A/libs.tech/combined/sky130.lib.spice tt
vin in 0 1.8
r1 in 0 1k
