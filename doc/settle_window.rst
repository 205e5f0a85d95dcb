Settling window of the function bench
=====================================

The first settling measure after MODE rose looked at the waveform up to the end of the run. The glitch at the next
MODE edge then counted as part of the first edge's settling, and the figure for the rising edge was in fact the
time to the end of the falling edge's glitch.

Fix. ``wardref.post function`` measures each edge over a window that ends at the next edge, and settles to the
level just before it. tests/test_post.py checks the settling time of a known decay between two edges.
