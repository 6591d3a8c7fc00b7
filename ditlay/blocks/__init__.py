"""Blocks of the switch, built from the primitive library"""
