# ---------------------------------------------------------------------------
# xschemrc  kit settings plus the project's symbols
# ---------------------------------------------------------------------------

# The kit's file sources helpers from $PDK_ROOT/$PDK, and the machine's PDK
# may name another kit, which stops the file before the lines below.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem does not source this file as a script, so [info script] does not
# give its folder. Every run starts in the project root (see the Makefile).
append XSCHEM_LIBRARY_PATH :[pwd]/xschem
set netlist_dir [pwd]/build
