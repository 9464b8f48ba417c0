* no subcircuits
