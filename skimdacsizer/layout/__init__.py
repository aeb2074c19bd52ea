"""Layout generator of the sized circuits"""
