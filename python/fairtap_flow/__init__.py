"""Figures of the controller's OpenROAD flow, read from the flow's own reports."""
