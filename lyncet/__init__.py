"""Lyncet ring PLL: measurements, benches and phase-domain model."""
