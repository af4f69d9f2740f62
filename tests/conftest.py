import os

os.environ["PDK"] = "ihp-sg13g2"


def load_case(path, name="case"):
    """A Python file of tests/cases, loaded as a module."""
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
