"""ditlay: layout primitives for IHP SG13G2 thick-oxide devices"""
