# --------------------------------------------------------------------------
# files.py  atomic writes of project files
# --------------------------------------------------------------------------
import os
import tempfile
from pathlib import Path


class FilesError(Exception):
    pass


def write_text(path, text):
    """Write TEXT to a temporary file beside PATH and rename it into place.

    An error or an interrupt leaves the old file whole and no temporary file.
    A folder that cannot be made or written is an error naming PATH.
    """
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=".tmp-", dir=path.parent)
    except OSError as error:
        raise FilesError(f"{path}: cannot write: {error.strerror}") from None
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        raise FilesError(f"{path}: cannot write: {error.strerror}") from None
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
