"""Circuit descriptions"""

from skimdacsizer.circuits import mdac_ota
from skimdacsizer.circuits.base import CircuitError, load_params

CIRCUITS = {"mdac_ota": mdac_ota.build}


def load(name, params_path):
    """Build a circuit and attach the sizes of a parameter file"""
    if name not in CIRCUITS:
        raise CircuitError(f"no circuit named {name}")
    return CIRCUITS[name]().check().with_sizes(load_params(params_path))
