"""Measurements of the nemix receive front end from ngspice output."""
