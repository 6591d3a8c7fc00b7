"""Own measurements of ditlay's cells"""
