"""gm/ID tables of the kit's devices"""
