"""Layout primitives, one module a primitive"""
