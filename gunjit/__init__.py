"""Measurement and bench support for the gunjit Vernier jitter monitor."""
