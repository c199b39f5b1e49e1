"""Mismatch constants of the kit's devices from fixed-seed Monte Carlo"""
