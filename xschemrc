append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
set undo_type memory
