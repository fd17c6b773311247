# shim for offline editable installs with an old setuptools (pip install --no-use-pep517 -e .);
# the metadata is in pyproject.toml
from setuptools import setup

setup()
