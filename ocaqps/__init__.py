"""Measurement, trim search and model tooling for the ocaqps phase shifter."""
