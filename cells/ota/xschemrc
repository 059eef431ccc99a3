# xschem reads this file when it is started in this folder or given it with
# --rcfile, so that the testbench's symbols resolve from a clean HOME.
set XSCHEM_LIBRARY_PATH $XSCHEM_SHAREDIR/xschem_library
append XSCHEM_LIBRARY_PATH : [file dirname [file normalize [info script]]]
