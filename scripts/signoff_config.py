# Signoff configuration reader

import os
import tomllib


def load_chain(path):
    """A configuration and the files that it includes, each as a dict, included files first."""
    chain, seen = [], set()
    while path is not None and path not in seen:
        seen.add(path)
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no configuration {path}")
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        chain.insert(0, config)
        path = config.get("include")
    return chain
