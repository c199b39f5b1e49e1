"""Agreement of the sizing tool with ngspice"""
