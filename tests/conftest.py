import os

os.environ["PDK"] = "ihp-sg13g2"


def load_case(path, name="case"):
    """A Python file of tests/cases, loaded as a module."""
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def device_fit(corner, ron_w, cd_vdd, cd_zero=None):
    """A switch fit with straight lines through the origin."""
    from lipwend.devices import DeviceFit, Line

    def line(slope):
        return Line(slope, 0.0, 0.0)
    return DeviceFit(corner=corner, vdd=0.7, vgs_on=2.5, l_um=0.45, conductance=line(1 / ron_w),
                     cd_zero=line(cd_zero or 1.1 * cd_vdd), cd_vdd=line(cd_vdd), cgg=line(2.0))


def run_post(monkeypatch, capsys, folder, main, argv):
    """A post step's main as signoff calls it in folder: exit code, printed figures, stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(argv)
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines()), output.err
