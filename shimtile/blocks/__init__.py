"""Assembled structures: the capacitor arrays, the edge strip of switch and drivers, and the cdac7 block.

They sit above placement, routing and the floor plan, which sit above the primitive cells, so imports run one way.
"""
