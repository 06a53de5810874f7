# elkloop core LEF

# Read the drawn core
cd build/layout
load lna_core
select top cell

# Write each pin on its own net's metal and the rest as obstruction
lef write lna_core
puts "lna_core: wrote build/layout/lna_core.lef"
quit -noprompt
