from sizing import bias, output, stages

for block in (stages, output, bias):
    block.report()
    print()
