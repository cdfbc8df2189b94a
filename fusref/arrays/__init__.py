"""Capacitor array compiler: unit MiM cell, binary DACs and the decoupling array."""
