"""Matched analog layout for IHP SG13G2 on klayout.db."""
