import os
import shutil
import subprocess
from pathlib import Path


class MissingToolError(RuntimeError):
    pass


def require_tools(*names):
    """Raise MissingToolError naming the first of the tools that is not on the path. A command calls this
    before it reads, writes or removes anything, so that a missing tool leaves no run half done."""
    for name in names:
        if shutil.which(name) is None:
            raise MissingToolError(f"{name} is not on the path")


def clear_folder(folder):
    """The run folder, made if missing, with the files of an earlier run removed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    return folder


def run_tool(command, folder, log_path, error, environment=None, on_line=None):
    """Run a tool in folder on one thread with its output in log_path, and return the output. on_line, if
    given, sees each line of the output as the tool prints it. A tool that is not on the path or a non-zero
    exit raises error."""
    name = command[0]
    found = shutil.which(name)
    if found is None:
        raise error(f"{name} is not on the path")
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    with open(log_path, "w") as log:
        if on_line is None:
            process = subprocess.run([found, *command[1:]], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     stdin=subprocess.DEVNULL, env=environment)
        else:
            with subprocess.Popen([found, *command[1:]], cwd=folder, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                                  text=True, errors="replace") as process:
                for line in process.stdout:
                    log.write(line)
                    on_line(line)
    output = Path(log_path).read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise error(f"{name} exited with {process.returncode} in {folder}; its output ends:\n{tail}")
    return output
