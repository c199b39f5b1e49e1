"""Sizing of the chopper ICFIA"""
