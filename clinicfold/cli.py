import argparse
import sys


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def report(**values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


def run(main, prog):
    """Call main() and turn any failure into one line on stderr."""
    try:
        main()
    except Exception as error:
        text = " ".join(str(error).split()) or type(error).__name__
        sys.stderr.write(f"{prog}: error: {text}\n")
        sys.exit(1)
