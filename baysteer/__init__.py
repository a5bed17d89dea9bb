import os
from pathlib import Path


def run_folder(words, error):
    """The folder a post script reads: its one argument, or the run folder that signoff sets."""
    if len(words) > 1:
        raise error("give at most one folder or file")
    if words:
        return Path(words[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise error("SIGNOFF_DIR is not set and no folder was given")
