"""Measurements for the sirocco-subrange benches."""
