# ngspice's ascii raw format, one time point per block; each column is
# (name, vector, kind, values) after time, and replace puts a text of its
# own at one point of one column
def ascii_raw(mark, times, columns, replace=None):
    names = [column[0] for column in columns]
    lines = [f'Title: {mark}',
             'Date: Thu Jan  1 00:00:00  1970',
             'Plotname: Transient Analysis',
             'Flags: real',
             f'No. Variables: {len(columns) + 1}',
             f'No. Points: {len(times)}',
             'Variables:',
             '\t0\ttime\ttime']
    lines += [f'\t{index}\t{vector}\t{kind}' for index, (_, vector, kind, _) in enumerate(columns, 1)]
    lines.append('Values:')
    for point, time in enumerate(times):
        row = [time] + [column[3][point] for column in columns]
        text = [f'{value:.15e}' for value in row]
        if replace and replace[0] == point:
            text[names.index(replace[1]) + 1] = replace[2]
        lines.append(f' {point}\t{text[0]}')
        lines += [f'\t{value}' for value in text[1:]]
        lines.append('')
    return '\n'.join(lines) + '\n'
