# Keeps the repository root on sys.path, so tests import the model package
