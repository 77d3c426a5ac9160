"""Characterisation of the bijou cells in ngspice, on the netlists that `signoff extract` writes."""
