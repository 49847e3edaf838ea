"""KHN filter package."""

__version__ = "0.1.0"


def main():
    print(f"khn {__version__}")
