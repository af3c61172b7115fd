gds read fosgami_core.gds
load fosgami_core
select top cell

# capacitance only, and every device of the pcells on the top level
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -o fosgami_core_magic.spice
quit -noprompt
