drc off
gds readonly true
gds read $env(VDDA_GDS)
load idac8_array
select top cell
flatten idac8_array_flat
load idac8_array_flat
select top cell

extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice extresist on
ext2spice -o $env(VDDA_NETWORK)
quit -noprompt
