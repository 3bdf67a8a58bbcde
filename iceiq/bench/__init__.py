"""Command benches run by signoff, one corner or mismatch sample at a time."""
