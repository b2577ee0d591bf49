# --------------------------------------------------------------------------
# __init__.py  Liberty model, parser and writer
# --------------------------------------------------------------------------


class LibertyError(Exception):
    """A Liberty file that cannot be read, named by file and line."""
