"""Sizing engine: equations of the reference thesis, process table, design file and budgets."""
