"""Locate tools and the kit; run a command with its output captured to files."""
import os
import shutil
import subprocess


class SignoffError(RuntimeError):
    """A sign-off step could not run or produced no usable result."""


class ToolMissing(SignoffError):
    pass


class PdkMissing(SignoffError):
    pass


class ToolFailed(SignoffError):
    pass


def require(tool):
    """Absolute path of `tool` on PATH, or raise ToolMissing."""
    path = shutil.which(tool)
    if path is None:
        raise ToolMissing(f"{tool} not on PATH")
    return path


def pdk():
    """The kit directory $PDK_ROOT/$PDK (PDK is sky130A for the product)."""
    root, name = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not name:
        raise PdkMissing("PDK_ROOT and PDK must be set (PDK_ROOT: the folder holding the process kits; PDK=sky130A)")
    path = os.path.join(root, name)
    if not os.path.isdir(path):
        raise PdkMissing(f"PDK directory {path} does not exist")
    return path


def kit_file(*parts):
    """A file inside the kit; raise PdkMissing if it is not there."""
    path = os.path.join(pdk(), *parts)
    if not os.path.exists(path):
        raise PdkMissing(f"kit file {path} not found")
    return path


def need_file(path, what="input"):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{what} file {path} not found")
    return os.path.abspath(path)


def run(cmd, cwd, timeout=120, env=None, name=None):
    """Run cmd (list) in cwd; stdout/stderr go to <name>.stdout/.stderr in cwd.

    Returns the stdout text. Raises ToolMissing if cmd[0] is absent, ToolFailed on
    non-zero exit or timeout (with the tail of stderr)."""
    exe = require(cmd[0])
    os.makedirs(cwd, exist_ok=True)
    name = name or os.path.basename(cmd[0])
    out_path = os.path.join(cwd, f"{name}.stdout")
    err_path = os.path.join(cwd, f"{name}.stderr")
    full_env = dict(os.environ, **(env or {}))
    with open(out_path, "w") as out, open(err_path, "w") as err:
        try:
            proc = subprocess.run([exe, *cmd[1:]], cwd=cwd, stdout=out, stderr=err,
                                  stdin=subprocess.DEVNULL, env=full_env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ToolFailed(f"{name} timed out after {timeout} s (see {err_path})") from None
    with open(err_path, errors="replace") as f:
        err_text = f.read()
    if proc.returncode != 0:
        tail = "\n".join(err_text.splitlines()[-15:])
        raise ToolFailed(f"{name} exited with {proc.returncode}:\n{tail}")
    with open(out_path, errors="replace") as f:
        return f.read()


class CellMissing(SignoffError):
    pass


def require_cell(gds, top):
    """Absolute path of gds after checking it exists and holds a non-empty cell `top`."""
    import klayout.db as db
    path = need_file(gds, "GDS")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        raise CellMissing(f"cell {top!r} not found in {path}")
    if cell.bbox().empty():
        raise CellMissing(f"cell {top!r} in {path} is empty")
    return path
