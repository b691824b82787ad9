"""Loads a script of benches/ by its path, as signoff runs it, for the tests."""
import importlib.util
import pathlib

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name, module_name=None):
    spec = importlib.util.spec_from_file_location(module_name or name, BENCHES / (name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
