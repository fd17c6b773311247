# makes the repository root importable for pytest (package `nesttile`)
