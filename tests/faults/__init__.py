"""Planted faults: DELIBERATE TEST BUGS. Each module here damages a COPY of a view (a netlist, a GDS, a
Pelgrom view) for a test that must see the check fail; nothing under vamatch/ builds a faulty design."""
