# magic script: FLATTEN_SOURCE names a .mag with its child cells beside it,
# FLATTEN_TARGET the flat .mag to write

set source [file normalize $env(FLATTEN_SOURCE)]
set target [file normalize $env(FLATTEN_TARGET)]
set flat [file rootname [file tail $target]]
file delete $target

# load makes an empty cell when the file is missing, so look first
if {![file isfile $source]} {
    puts stderr "flatten: no $source"
    exit 1
}

# child cells are found beside the parent
cd [file dirname $source]
drc off
load [file rootname [file tail $source]]
flatten $flat
load $flat
save [file rootname $target]
quit -noprompt
