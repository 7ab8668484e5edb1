"""Post scripts of the benches: figures computed from what a deck printed."""
