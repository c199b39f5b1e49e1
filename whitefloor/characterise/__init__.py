"""Cell characterisation on extracted netlists."""
