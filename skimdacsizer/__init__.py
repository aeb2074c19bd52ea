"""skimdacsizer"""
