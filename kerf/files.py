# --------------------------------------------------------------------------
# files.py  atomic writes of project files
# --------------------------------------------------------------------------
import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Write TEXT to a temporary file beside PATH and rename it into place.

    An error or an interrupt leaves the old file whole and no temporary file.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".tmp-", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
