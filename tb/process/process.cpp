#include "process.hpp"

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace process {

namespace {

void redirect(const std::string& path, int target)
{
    const int descriptor = open(path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0666);
    if (descriptor < 0 || dup2(descriptor, target) < 0)
        _exit(126);
    close(descriptor);
}

}

pid_t start(const Child& child)
{
    if (child.arguments.empty())
        throw Failure("a child process with no program");
    std::vector<char*> argv;
    for (const std::string& word : child.arguments)
        argv.push_back(const_cast<char*>(word.c_str()));
    argv.push_back(nullptr);

    // the child writes errno into this pipe when exec fails, and exec closes it otherwise
    int report[2];
    if (pipe2(report, O_CLOEXEC) != 0)
        throw Failure("cannot make a pipe: " + std::string(std::strerror(errno)));

    const pid_t id = fork();
    if (id < 0) {
        close(report[0]);
        close(report[1]);
        throw Failure("cannot start " + child.arguments[0] + ": " + std::strerror(errno));
    }
    if (id == 0) {
        close(report[0]);
        int error = 0;
        if (!child.directory.empty() && chdir(child.directory.c_str()) != 0)
            error = errno;
        for (const auto& [name, value] : child.environment)
            if (error == 0 && setenv(name.c_str(), value.c_str(), 1) != 0)
                error = errno;
        if (error == 0) {
            if (!child.output.empty())
                redirect(child.output, STDOUT_FILENO);
            if (!child.errors.empty())
                redirect(child.errors, STDERR_FILENO);
            else if (!child.output.empty())
                dup2(STDOUT_FILENO, STDERR_FILENO);
            execvp(argv[0], argv.data());
            error = errno;
        }
        (void)!write(report[1], &error, sizeof error);
        _exit(127);
    }

    close(report[1]);
    int error = 0;
    const ssize_t got = read(report[0], &error, sizeof error);
    close(report[0]);
    if (got == static_cast<ssize_t>(sizeof error)) {
        waitpid(id, nullptr, 0);
        std::string where = child.directory.empty() ? "" : " in " + child.directory;
        throw Failure("cannot start " + child.arguments[0] + where + ": " + std::strerror(error));
    }
    return id;
}

int wait(pid_t id)
{
    int status = 0;
    while (waitpid(id, &status, 0) < 0)
        if (errno != EINTR)
            throw Failure("cannot wait for process " + std::to_string(id) + ": " + std::strerror(errno));
    if (WIFEXITED(status))
        return WEXITSTATUS(status);
    if (WIFSIGNALED(status))
        return 128 + WTERMSIG(status);
    return 1;
}

int run(const Child& child)
{
    return wait(start(child));
}

std::string find_tool(const std::string& name)
{
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const std::string candidate = (folder.empty() ? "." : folder) + "/" + name;
        struct stat info {};
        if (stat(candidate.c_str(), &info) == 0 && S_ISREG(info.st_mode) && access(candidate.c_str(), X_OK) == 0)
            return candidate;
    }
    throw Failure(name + " is not on the PATH");
}

std::string read_file(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Failure("cannot read " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary);
    stream << text;
    stream.close();
    if (!stream)
        throw Failure("cannot write " + path);
}

std::string last_lines(const std::string& text, int count)
{
    std::size_t start = text.size();
    if (start > 0 && text[start - 1] == '\n')
        --start;
    for (int found = 0; start > 0; --start)
        if (text[start - 1] == '\n' && ++found == count)
            break;
    return text.substr(start);
}

}
